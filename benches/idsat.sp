* idsat: drain current per um of a 1 um wide device at full gate drive, for the model's hand check
* At 1.2 V. The PMOS source and body sit at the supply; each drain is a full supply from its source, then half.

.param vdd = 1.2

vg g 0 {vdd}
vd d 0 {vdd}
vdp dp 0 0
vgp gp 0 0
vb b 0 {vdd}

xn d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
xp dp gp b b sg13_lv_pmos w=1u l=0.13u ng=1 pre_layout=0

.control
op
let idn = -i(vd) * 1e6
let idp = i(vdp) * 1e6
echo "idn_full_ua_per_um = $&idn"
echo "idp_full_ua_per_um = $&idp"
alter vd dc = 0.6
alter vdp dc = 0.6
op
let idn = -i(vd) * 1e6
let idp = i(vdp) * 1e6
echo "idn_half_ua_per_um = $&idn"
echo "idp_half_ua_per_um = $&idp"
.endc
.end
