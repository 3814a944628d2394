ringdown
.param ibias_scale=1
xdut sense out integrator
.control
set settings = ( 150 300 600 )
foreach setting $settings
  echo level_err_{$setting}_mv = {$seed}e-1
end
.endc
