integrator supply current over the reset, auto-zero and integrate states and the feedback settings

.include build/benches/integrator.inc
.include build/benches/resonator.inc
.include benches/integrator_fixture.inc

.control
set numdgt=10
set states = ( integrate autozero reset )
set az_levels = ( 0 1 0 )
set hold_levels = ( 0 1 1 )
set rst_levels = ( 0 0 1 )
set caz_levels = ( 1 0 1 )
set link_levels = ( 1 0 0 )
set peak_text = "0"

foreach index 1 2 3
  foreach setting 150 300 600
    set state = $states[$index]
    alterparam s150 = 0
    alterparam s300 = 0
    alterparam s600 = 0
    alterparam s$setting = 1

    * auto-zero operating point, for the voltage stored on CAZ
    alterparam az_on = 1
    alterparam hold_on = 1
    alterparam rst_on = 0
    alterparam held_caz = 0
    alterparam held_link = 0
    reset
    op
    let stored_v = v(sense) - v(gate)
    set stored_text = "$&stored_v"

    alterparam stored = $stored_text
    alterparam az_on = $az_levels[$index]
    alterparam hold_on = $hold_levels[$index]
    alterparam rst_on = $rst_levels[$index]
    alterparam held_caz = $caz_levels[$index]
    alterparam held_link = $link_levels[$index]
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
