* Varactor of the VCO at 8 GHz: channel inverted, collapsed tap, and vtune high

* Gate at the tank-1 tap of 0.57 V, control at 0 V: inverted channel
Xon gon con vss varactor_w120_l0p25_nf24_ring
Vgon gon 0 dc 0.57 ac 1
Vcon con 0 dc 0

* Gate at 0 V, as with ibias at zero: no channel
Xoff goff coff vss varactor_w120_l0p25_nf24_ring
Vgoff goff 0 dc 0 ac 1
Vcoff coff 0 dc 0

* Gate at 0.57 V, control at 1.2 V: the low end of the capacitance
Xlow glow clow vss varactor_w120_l0p25_nf24_ring
Vglow glow 0 dc 0.57 ac 1
Vclow clow 0 dc 1.2

Vss vss 0 0

.control
set num_threads=1
ac lin 1 8e9 8e9
let w = 2 * pi * 8e9
let yon = -i(vgon)
let yoff = -i(vgoff)
let ylow = -i(vglow)
let c_on_ff = imag(yon) / w * 1e15
let g_on_ms = real(yon) * 1e3
let c_off_ff = imag(yoff) / w * 1e15
let g_off_ms = real(yoff) * 1e3
let c_low_ff = imag(ylow) / w * 1e15
let c_ratio = c_on_ff / c_low_ff
print c_on_ff g_on_ms c_off_ff g_off_ms c_low_ff c_ratio
.endc
.end
