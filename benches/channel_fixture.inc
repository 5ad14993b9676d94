* channel with its bench drivers, reference and load, enabled throughout
vddl vddl 0 {vddl}
vreference reference 0 {vref}
.csparam vref_ideal = {vref}
ven en_s 0 {vddl}

.include $ROOT/benches/logic_drive.inc
.include $ROOT/benches/channel.inc
