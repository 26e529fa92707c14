ctle alone, dc gain and boost at every code, bank dc path and switch resistance

vdd vdd 0 {vdd}
vcm vcm 0 {0.73*vdd}

* one ctle, with its code set from the control section, driven through 25 ohm (50 ohm source
* into its termination)
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 25
rsn sn inn 25
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
ib vdd ib 25u
xctle inp inn vcm 0 code2 code1 code0 outp outn ib vdd 0 ctle

* the gain stage input pair, its load resistors and tail current, and 10 fF of wire
xgp gdn outp gt 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn gdp outn gt 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp gdn vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn gdp vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt gt 0 2.025m
cwp outp 0 10f
cwn outn 0 10f

* probes at code 7: 1 uA into each unit's bank node for its dc path, 10 uA across the code[2] switch
ipath0 0 xctle.bank0_p dc 0
ipath1 0 xctle.bank1_p dc 0
ipath2 0 xctle.bank2_p dc 0
ipath3 0 xctle.bank3_p dc 0
iron xctle.bank3_p xctle.bank3_n dc 0

.control
set num_threads=1

op
let supply = v(vdd)
set supply = $&supply
set a0_min = 1e3
set a0_max = -1e3
set step_min = 1e3
set step_max = -1e3

foreach n 0 1 2 3 4 5 6 7
  let bit2 = floor($n / 4)
  let bit1 = floor($n / 2) - 2 * bit2
  let bit0 = $n - 2 * floor($n / 2)
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0

  * exactly 1 MHz and 800 MHz
  ac lin 17 1e6 800e6
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let a0 = gain[0]
  let boost = gain[16] - gain[0]
  echo "a0_db_code$n = $&a0"
  echo "boost_db_code$n = $&boost"
  let a0_min = $a0_min + (a0 - $a0_min) * (a0 lt $a0_min)
  let a0_max = $a0_max + (a0 - $a0_max) * (a0 gt $a0_max)
  set a0_min = $&a0_min
  set a0_max = $&a0_max
  if $n gt 1
    let step = boost - $previous
    let step_min = $step_min + (step - $step_min) * (step lt $step_min)
    let step_max = $step_max + (step - $step_max) * (step gt $step_max)
    set step_min = $&step_min
    set step_max = $&step_max
  end
  set previous = $&boost
end
let a0_spread = $a0_max - $a0_min
echo "a0_spread_db = $&a0_spread"
echo "boost_step_min_db = $step_min"
echo "boost_step_max_db = $step_max"

* the code is 7 from here on
alter ipath0 dc = 1u
alter ipath1 dc = 1u
alter ipath2 dc = 1u
alter ipath3 dc = 1u
op
let path = v(xctle.bank0_p)
foreach node bank1_p bank2_p bank3_p
  let path = path + (v(xctle.$node) - path) * (v(xctle.$node) gt path)
end
let path_kohm = path / 1u / 1000
echo "bank_dc_path_kohm = $&path_kohm"

alter ipath0 dc = 0
alter ipath1 dc = 0
alter ipath2 dc = 0
alter ipath3 dc = 0
alter iron dc = 10u
op
let switch_ron = (v(xctle.bank3_n) - v(xctle.bank3_p)) / 10u
echo "switch_ron_ohm = $&switch_ron"
.endc

.end
