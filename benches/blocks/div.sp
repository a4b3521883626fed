* odelia_div block bench: the divider's ratio (the model's beta) and its gain 1/beta
* The outputs are held 1 V apart about vcm = 1.5 V; k is vcm. Equal units set the ratio, so the
* figure should read 100 at every corner; its drift from 100 is the units' head and width effects.
Vop outp 0 dc 2.0
Von outn 0 dc 1.0
Vk k 0 dc 1.5
Xdiv outp outn tp tn k 0 odelia_div
.control
op
let beta = (v(tp)-v(tn))/(v(outp)-v(outn))
let ratio = 1/beta
let rin = 0.5/(-i(vop))/1000
echo "div_beta = $&beta"
echo "div_ratio = $&ratio"
echo "div_rload_kohm = $&rin" 
.endc
.end
