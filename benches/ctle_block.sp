ctle alone, dc gain and boost at every code, bank dc path and switch resistance

vdd vdd 0 {vdd}
vcm vcm 0 {0.73*vdd}

* one ctle per code, driven through 25 ohm (50 ohm source into its termination)
* each output carries the gain stage input pair, its load resistors and tail current, and 10 fF of wire
vsp0 sp0 vcm dc 0 ac 0.5
vsn0 sn0 vcm dc 0 ac -0.5
rsp0 sp0 inp0 25
rsn0 sn0 inn0 25
ib0 vdd ib0 25u
xctle0 inp0 inn0 vcm 0 0 0 0 outp0 outn0 ib0 vdd 0 ctle
xgp0 gdn0 outp0 gt0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn0 gdp0 outn0 gt0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp0 gdn0 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn0 gdp0 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt0 gt0 0 2.025m
cwp0 outp0 0 10f
cwn0 outn0 0 10f

vsp1 sp1 vcm dc 0 ac 0.5
vsn1 sn1 vcm dc 0 ac -0.5
rsp1 sp1 inp1 25
rsn1 sn1 inn1 25
ib1 vdd ib1 25u
xctle1 inp1 inn1 vcm 0 0 0 vdd outp1 outn1 ib1 vdd 0 ctle
xgp1 gdn1 outp1 gt1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn1 gdp1 outn1 gt1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp1 gdn1 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn1 gdp1 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt1 gt1 0 2.025m
cwp1 outp1 0 10f
cwn1 outn1 0 10f

vsp2 sp2 vcm dc 0 ac 0.5
vsn2 sn2 vcm dc 0 ac -0.5
rsp2 sp2 inp2 25
rsn2 sn2 inn2 25
ib2 vdd ib2 25u
xctle2 inp2 inn2 vcm 0 0 vdd 0 outp2 outn2 ib2 vdd 0 ctle
xgp2 gdn2 outp2 gt2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn2 gdp2 outn2 gt2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp2 gdn2 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn2 gdp2 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt2 gt2 0 2.025m
cwp2 outp2 0 10f
cwn2 outn2 0 10f

vsp3 sp3 vcm dc 0 ac 0.5
vsn3 sn3 vcm dc 0 ac -0.5
rsp3 sp3 inp3 25
rsn3 sn3 inn3 25
ib3 vdd ib3 25u
xctle3 inp3 inn3 vcm 0 0 vdd vdd outp3 outn3 ib3 vdd 0 ctle
xgp3 gdn3 outp3 gt3 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn3 gdp3 outn3 gt3 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp3 gdn3 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn3 gdp3 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt3 gt3 0 2.025m
cwp3 outp3 0 10f
cwn3 outn3 0 10f

vsp4 sp4 vcm dc 0 ac 0.5
vsn4 sn4 vcm dc 0 ac -0.5
rsp4 sp4 inp4 25
rsn4 sn4 inn4 25
ib4 vdd ib4 25u
xctle4 inp4 inn4 vcm 0 vdd 0 0 outp4 outn4 ib4 vdd 0 ctle
xgp4 gdn4 outp4 gt4 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn4 gdp4 outn4 gt4 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp4 gdn4 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn4 gdp4 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt4 gt4 0 2.025m
cwp4 outp4 0 10f
cwn4 outn4 0 10f

vsp5 sp5 vcm dc 0 ac 0.5
vsn5 sn5 vcm dc 0 ac -0.5
rsp5 sp5 inp5 25
rsn5 sn5 inn5 25
ib5 vdd ib5 25u
xctle5 inp5 inn5 vcm 0 vdd 0 vdd outp5 outn5 ib5 vdd 0 ctle
xgp5 gdn5 outp5 gt5 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn5 gdp5 outn5 gt5 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp5 gdn5 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn5 gdp5 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt5 gt5 0 2.025m
cwp5 outp5 0 10f
cwn5 outn5 0 10f

vsp6 sp6 vcm dc 0 ac 0.5
vsn6 sn6 vcm dc 0 ac -0.5
rsp6 sp6 inp6 25
rsn6 sn6 inn6 25
ib6 vdd ib6 25u
xctle6 inp6 inn6 vcm 0 vdd vdd 0 outp6 outn6 ib6 vdd 0 ctle
xgp6 gdn6 outp6 gt6 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn6 gdp6 outn6 gt6 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp6 gdn6 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn6 gdp6 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt6 gt6 0 2.025m
cwp6 outp6 0 10f
cwn6 outn6 0 10f

vsp7 sp7 vcm dc 0 ac 0.5
vsn7 sn7 vcm dc 0 ac -0.5
rsp7 sp7 inp7 25
rsn7 sn7 inn7 25
ib7 vdd ib7 25u
xctle7 inp7 inn7 vcm 0 vdd vdd vdd outp7 outn7 ib7 vdd 0 ctle
xgp7 gdn7 outp7 gt7 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xgn7 gdp7 outn7 gt7 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrp7 gdn7 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
xrn7 gdp7 vdd 0 sky130_fd_pr__res_high_po w=2 l=1.0
igt7 gt7 0 2.025m
cwp7 outp7 0 10f
cwn7 outn7 0 10f

* a code 7 instance: 1 uA into each unit's bank node for its dc path, then 10 uA across the code[2] switch
ib8 vdd ib8 25u
xctle8 vcm vcm vcm 0 vdd vdd vdd outp8 outn8 ib8 vdd 0 ctle
cop8 outp8 0 40f
con8 outn8 0 40f
ipath0 0 xctle8.bank0_p dc 1u
ipath1 0 xctle8.bank1_p dc 1u
ipath2 0 xctle8.bank2_p dc 1u
ipath3 0 xctle8.bank3_p dc 1u
iron xctle8.bank3_p xctle8.bank3_n dc 0

.control
set num_threads=1

op
let path = v(xctle8.bank0_p)
foreach node bank1_p bank2_p bank3_p
  let path = path + (v(xctle8.$node) - path) * (v(xctle8.$node) gt path)
end
let path_kohm = path / 1u / 1000
echo "bank_dc_path_kohm = $&path_kohm"

alter ipath0 dc = 0
alter ipath1 dc = 0
alter ipath2 dc = 0
alter ipath3 dc = 0
alter iron dc = 10u
op
let switch_ron = (v(xctle8.bank3_n) - v(xctle8.bank3_p)) / 10u
echo "switch_ron_ohm = $&switch_ron"

* exactly 1 MHz and 800 MHz
ac lin 17 1e6 800e6
let a0_min = 1e3
let a0_max = -1e3
let step_min = 1e3
let step_max = -1e3
foreach n 0 1 2 3 4 5 6 7
  let gain = db((v(outp$n) - v(outn$n)) / (v(inp$n) - v(inn$n)))
  let a0 = gain[0]
  let boost = gain[16] - gain[0]
  echo "a0_db_code$n = $&a0"
  echo "boost_db_code$n = $&boost"
  let a0_min = a0_min + (a0 - a0_min) * (a0 lt a0_min)
  let a0_max = a0_max + (a0 - a0_max) * (a0 gt a0_max)
  if $n gt 1
    let step = boost - previous
    let step_min = step_min + (step - step_min) * (step lt step_min)
    let step_max = step_max + (step - step_max) * (step gt step_max)
  end
  let previous = boost
end
let a0_spread = a0_max - a0_min
echo "a0_spread_db = $&a0_spread"
echo "boost_step_min_db = $&step_min"
echo "boost_step_max_db = $&step_max"
.endc

.end
