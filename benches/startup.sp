kastel-ladder start-up bench
.param ramp = 10u
.param stop = 80u
.csparam stop_time = {stop}
.include $ROOT/benches/startup.inc
.end
