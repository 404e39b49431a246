* unit: drive per um of a branch stack against its width
* A stack is drawn as in the delay cell: switch at the rail, input device at the output.
* Both gates are on and the output sits at half the supply.

.param vdd = {vdd}
.param wu = 0.3
.param lsw = 2.0
.param lin = 0.13

vdd VDD 0 {vdd}
vn OUTN 0 {vdd / 2}
vp OUTP 0 {vdd / 2}

xns nm VDD 0 0 sg13_lv_nmos w={wu * 1u} l={lsw * 1u} ng=1
xni OUTN VDD nm 0 sg13_lv_nmos w={wu * 1u} l={lin * 1u} ng=1
xps pm 0 VDD VDD sg13_lv_pmos w={wu * 1u} l={lsw * 1u} ng=1
xpi OUTP 0 pm VDD sg13_lv_pmos w={wu * 1u} l={lin * 1u} ng=1

.control
foreach l 1.0 2.0 4.0
  alterparam lsw = $l
  foreach w 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.6 2.4 3.2 4.8
    alterparam wu = $w
    reset
    op
    let idn = -i(vn) / $w * 1e6
    let idp = i(vp) / $w * 1e6
    echo "stack lsw_um $l w_um $w idn_ua_per_um $&idn idp_ua_per_um $&idp"
  end
end
.endc
.end
