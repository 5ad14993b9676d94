kastel-ladder fast start-up bench
.param ramp = 1u
.param stop = 40u
.csparam stop_time = {stop}
.include $ROOT/benches/startup.inc
.end
