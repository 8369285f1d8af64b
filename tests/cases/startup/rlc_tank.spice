* Stand-in ftvco: ideal parallel RLC tank on t1p/t1n and an ideal cross-coupled pair
* The header sets r_tank, l_half, c_tank and gm_pair, and loss_sw and loss_tune (S/V) for the
* setting-dependent loss.

.subckt standin_pair da db sa sb vss
XMA da db sa vss ideal_nmos gm={gm_pair}
XMB db da sb vss ideal_nmos gm={gm_pair}
.ends standin_pair

.subckt standin_coil la lc lb
L1 la lc {l_half}
L2 lc lb {l_half}
.ends standin_coil

.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Xcore t1p t1n vss vss vss standin_pair
Xtank1 t1p tap t1n standin_coil
Rtank t1p t1n {r_tank}
Ctank t1p t1n {c_tank}
Rtail vdd tap 1k
Rref vdd ibias 2k
Bloss t1p t1n i=v(t1p,t1n)*(loss_sw*v(sw)+loss_tune*v(vtune))
.ends ftvco
