* Cross-pair half-circuit with tank 2 in the source, Re{Yin} from 1 to 40 GHz

* Tank 2 of one side; desta.analysis.yin rewrites this line and adds the kit corner below the title
.param ls_half=248.5p cs_half=124f

* Replica at 2.5 mA sets the common DC level of drain and gate
Xrep rep rep 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 m=1
Irep 0 rep 2.5m
.nodeset v(rep)=0.7

* Drain driven with +1, gate with -1, as the other side of the pair drives it
Ed dc_d 0 rep 0 1
Vd d dc_d dc 0 ac 1
Eg dc_g 0 rep 0 1
Vg g dc_g dc 0 ac 1 180

* Device under test, body at ground as in the CrossPair primitive
Xdut d g s 0 sg13_lv_nmos w=48u l=0.13u ng=24 m=1
Ls s 0 {ls_half}
Cs s 0 {cs_half}

.control
set num_threads=1
op

* Operating point of the device under test
let ids = @n.xdut.nsg13_lv_nmos[ids]
let gm = @n.xdut.nsg13_lv_nmos[gm]
let gmb = @n.xdut.nsg13_lv_nmos[gmb]
let gds = @n.xdut.nsg13_lv_nmos[gds]
let cgs = @n.xdut.nsg13_lv_nmos[cgs]
let cgsol = @n.xdut.nsg13_lv_nmos[cgsol]
let cjs = @n.xdut.nsg13_lv_nmos[cjs]
let csb = @n.xdut.nsg13_lv_nmos[csb]
let cgd = @n.xdut.nsg13_lv_nmos[cgd]
let cgdol = @n.xdut.nsg13_lv_nmos[cgdol]
let cjd = @n.xdut.nsg13_lv_nmos[cjd]
let cdb = @n.xdut.nsg13_lv_nmos[cdb]
print ids gm gmb gds cgs cgsol cjs csb cgd cgdol cjd cdb

* Admittance into the drain
ac lin 391 1e9 40e9
let yin = -i(vd)
wrdata yin_sweep.txt real(yin) imag(yin)
.endc
.end
