* Stand-in ftvco: ideal parallel RLC tank on t1p/t1n, an ideal cross-coupled pair and two ideal varactors
* The header sets r_tank, l_half, c_tank and gm_pair, loss_sw and loss_tune (S/V) for the
* setting-dependent loss, c_var, g_var and g_var_rf for each varactor, and g_pair_rf for each pair device.

.subckt standin_pair da db sa sb vss
XMA da db sa vss ideal_nmos w=64u l=0.13u ng=32 m=1 gm_w={gm_pair/64e-6} g_rf_w={g_pair_rf/64e-6}
XMB db da sb vss ideal_nmos w=64u l=0.13u ng=32 m=1 gm_w={gm_pair/64e-6} g_rf_w={g_pair_rf/64e-6}
.ends standin_pair

.subckt standin_coil la lc lb
L1 la lc {l_half}
L2 lc lb {l_half}
.ends standin_coil

.subckt standin_varactor g c vss
XV c g c vss ideal_varactor_nmos w=120u l=0.25u ng=24 m=1 c_w={c_var/120e-6} g_w={g_var/120e-6}
+ g_rf_w={g_var_rf/120e-6}
.ends standin_varactor

.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Xcore t1p t1n vss vss vss standin_pair
Xtank1 t1p tap t1n standin_coil
Xvaractor_p t1p vtune vss standin_varactor
Xvaractor_n t1n vtune vss standin_varactor
Rtank t1p t1n {r_tank}
Ctank t1p t1n {c_tank}
Rtail vdd tap 1k
Rref vdd ibias 2k
Bloss t1p t1n i=v(t1p,t1n)*(loss_sw*v(sw)+loss_tune*v(vtune))
.ends ftvco
