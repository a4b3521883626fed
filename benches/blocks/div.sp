* odelia_div block bench: ratio and beta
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
