Switch trees alone: worst path resistance over the channel's input range

* The first string's taps span 0 to 1.2 V, and the buffers that follow them put the same span on the
* second string, so every tree sees inputs from 0 to 1.2 V. Each tree is held at one code with all its
* inputs on one level, and +-1 uA into its output gives the selected path's resistance.

.func bit(code, k) {floor((code + 0.5)/pow(2, k)) - 2*floor((code + 0.5)/pow(2, k + 1))}

* selects: tree F takes the code, A stops at 16 and B at 15
vcode code 0 0
bsf0 sf0 0 v = {vddl}*bit(v(code), 0)
bsf1 sf1 0 v = {vddl}*bit(v(code), 1)
bsf2 sf2 0 v = {vddl}*bit(v(code), 2)
bsf3 sf3 0 v = {vddl}*bit(v(code), 3)
bsf4 sf4 0 v = {vddl}*bit(v(code), 4)
bsf5 sf5 0 v = {vddl}*bit(v(code), 5)
bsa0 sa0 0 v = {vddl}*bit(min(v(code), 16), 0)
bsa1 sa1 0 v = {vddl}*bit(min(v(code), 16), 1)
bsa2 sa2 0 v = {vddl}*bit(min(v(code), 16), 2)
bsa3 sa3 0 v = {vddl}*bit(min(v(code), 16), 3)
bsa4 sa4 0 v = {vddl}*bit(min(v(code), 16), 4)
bsb0 sb0 0 v = {vddl}*bit(min(v(code), 15), 0)
bsb1 sb1 0 v = {vddl}*bit(min(v(code), 15), 1)
bsb2 sb2 0 v = {vddl}*bit(min(v(code), 15), 2)
bsb3 sb3 0 v = {vddl}*bit(min(v(code), 15), 3)

vvddl vddl 0 {vddl}
vlevel level 0 0

* each tree twice, with +1 uA and -1 uA into its output
xf_plus level level level level level level level level level level level level level level level
+ level level level level level level level level level level level level level level level level
+ level level sf5 sf4 sf3 sf2 sf1 sf0 outf_plus vddl 0 ladder_tree_f
xf_minus level level level level level level level level level level level level level level level
+ level level level level level level level level level level level level level level level level
+ level level sf5 sf4 sf3 sf2 sf1 sf0 outf_minus vddl 0 ladder_tree_f
xa_plus level level level level level level level level level level level level level level level
+ level level sa4 sa3 sa2 sa1 sa0 outa_plus vddl 0 ladder_tree_a
xa_minus level level level level level level level level level level level level level level level
+ level level sa4 sa3 sa2 sa1 sa0 outa_minus vddl 0 ladder_tree_a
xb_plus level level level level level level level level level level level level level level level
+ level sb3 sb2 sb1 sb0 outb_plus vddl 0 ladder_tree_b
xb_minus level level level level level level level level level level level level level level level
+ level sb3 sb2 sb1 sb0 outb_minus vddl 0 ladder_tree_b
if_plus 0 outf_plus 1u
if_minus 0 outf_minus -1u
ia_plus 0 outa_plus 1u
ia_minus 0 outa_minus -1u
ib_plus 0 outb_plus 1u
ib_minus 0 outb_minus -1u

.control
save v(outf_plus) v(outf_minus) v(outa_plus) v(outa_minus) v(outb_plus) v(outb_minus)
let ron_f = 0
let ron_a = 0
let ron_b = 0
let points = 0

* The worst gate sits between 0.8 and 0.9 V, so the level steps by 25 mV. With every input on one
* level, each path through a tree's full depth passes the same gates at the same voltages, so code 0
* stands for all of them, and code 32 adds the short paths of the odd inputs (F32 and T32). Over all
* 33 codes the worst path read at most 0.04 % more, at ff_hot, where the off gates leak most.
let code = 0
while code < 33
  alter vcode dc = $&code
  destroy all
  dc vlevel 0 1.2 0.025
  let rf = vecmax((v(outf_plus) - v(outf_minus))/2u)
  let ra = vecmax((v(outa_plus) - v(outa_minus))/2u)
  let rb = vecmax((v(outb_plus) - v(outb_minus))/2u)
  if rf > ron_f
    let ron_f = rf
  end
  if ra > ron_a
    let ron_a = ra
  end
  if rb > ron_b
    let ron_b = rb
  end
  let points = points + length(v(outf_plus))
  let code = code + 32
end

* figures, printed only when every sweep completed
setplot const
if points eq 2*49
  let ron_max = ron_f
  if ron_a > ron_max
    let ron_max = ron_a
  end
  if ron_b > ron_max
    let ron_max = ron_b
  end
  let ron_max_kohm = ron_max/1k
  let ron_f_kohm = ron_f/1k
  let ron_a_kohm = ron_a/1k
  let ron_b_kohm = ron_b/1k
  print ron_max_kohm ron_f_kohm ron_a_kohm ron_b_kohm
end
.endc
.end
