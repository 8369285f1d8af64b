* Switched MIM bank at 8 GHz: switch on and off, top plate at the tank-1 tap

* Switch on: the bank's MIM units to ground through the switch
Xon ton swon vss cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring
Vton ton 0 dc 0.73 ac 1
Vswon swon 0 dc {vdd}

* Switch off: the MIM units in series with the switch's drain capacitance
Xoff toff swoff vss cmim_w3p6_l3p6_x4_sw30_swl0p13_nf8_ring
Vtoff toff 0 dc 0.73 ac 1
Vswoff swoff 0 dc 0

Vss vss 0 0

.control
set num_threads=1
ac lin 1 8e9 8e9
let w = 2 * pi * 8e9
let zon = -1 / i(vton)
let zoff = -1 / i(vtoff)
let c_on_ff = -1 / (w * imag(zon)) * 1e15
let q_on = -imag(zon) / real(zon)
let c_off_ff = -1 / (w * imag(zoff)) * 1e15
let q_off = -imag(zoff) / real(zoff)
let c_ratio = c_on_ff / c_off_ff
print c_on_ff q_on c_off_ff q_off c_ratio
.endc
.end
