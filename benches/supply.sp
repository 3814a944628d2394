integrator supply current over the reset, auto-zero and integrate states and the feedback settings

.include build/benches/integrator.inc
.include build/benches/resonator.inc
.include benches/integrator_fixture.inc

.control
set numdgt=10
set peak_text = "0"

foreach state integrate autozero reset
  foreach setting 150 300 600
    alterparam s150 = 0
    alterparam s300 = 0
    alterparam s600 = 0
    alterparam s$setting = 1

    .include benches/autozero_phase.inc
    strcmp integrating "$state" "integrate"
    if $integrating = 0
      .include benches/integrate_phase.inc
    end

    * reset closed with CAZ held, from the auto-zero state
    strcmp resetting "$state" "reset"
    if $resetting = 0
      alterparam az_on = 0
      alterparam rst_on = 1
      alterparam held_caz = 1
    end

    reset
    op
    let idd = -i(vdd) * 1e6
    echo "idd_{$state}_{$setting}_ua = $&idd"
    if idd > $peak_text
      set peak_text = "$&idd"
    end
  end
end
echo "idd_max_ua = $peak_text"
.endc
.end
