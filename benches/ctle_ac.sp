ctle ac response at every code, loaded by the gain stage

vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vcm vcm 0 {0.73*vdd}

* one ctle per code, driven through 25 ohm (50 ohm source into its termination)
* gain stage outputs carry two summer inputs as a 30 fF estimate
vsp0 sp0 vcm dc 0 ac 0.5
vsn0 sn0 vcm dc 0 ac -0.5
rsp0 sp0 inp0 25
rsn0 sn0 inn0 25
ib0 vdd ib0 25u
xctle0 inp0 inn0 vcm 0 0 0 0 outp0 outn0 ib0 vdd 0 ctle
igs0 vddg igs0 25u
xgain0 outp0 outn0 gp0 gn0 igs0 vddg 0 gain_stage
cwp0 gp0 0 30f
cwn0 gn0 0 30f

vsp1 sp1 vcm dc 0 ac 0.5
vsn1 sn1 vcm dc 0 ac -0.5
rsp1 sp1 inp1 25
rsn1 sn1 inn1 25
ib1 vdd ib1 25u
xctle1 inp1 inn1 vcm 0 0 0 vdd outp1 outn1 ib1 vdd 0 ctle
igs1 vddg igs1 25u
xgain1 outp1 outn1 gp1 gn1 igs1 vddg 0 gain_stage
cwp1 gp1 0 30f
cwn1 gn1 0 30f

vsp2 sp2 vcm dc 0 ac 0.5
vsn2 sn2 vcm dc 0 ac -0.5
rsp2 sp2 inp2 25
rsn2 sn2 inn2 25
ib2 vdd ib2 25u
xctle2 inp2 inn2 vcm 0 0 vdd 0 outp2 outn2 ib2 vdd 0 ctle
igs2 vddg igs2 25u
xgain2 outp2 outn2 gp2 gn2 igs2 vddg 0 gain_stage
cwp2 gp2 0 30f
cwn2 gn2 0 30f

vsp3 sp3 vcm dc 0 ac 0.5
vsn3 sn3 vcm dc 0 ac -0.5
rsp3 sp3 inp3 25
rsn3 sn3 inn3 25
ib3 vdd ib3 25u
xctle3 inp3 inn3 vcm 0 0 vdd vdd outp3 outn3 ib3 vdd 0 ctle
igs3 vddg igs3 25u
xgain3 outp3 outn3 gp3 gn3 igs3 vddg 0 gain_stage
cwp3 gp3 0 30f
cwn3 gn3 0 30f

vsp4 sp4 vcm dc 0 ac 0.5
vsn4 sn4 vcm dc 0 ac -0.5
rsp4 sp4 inp4 25
rsn4 sn4 inn4 25
ib4 vdd ib4 25u
xctle4 inp4 inn4 vcm 0 vdd 0 0 outp4 outn4 ib4 vdd 0 ctle
igs4 vddg igs4 25u
xgain4 outp4 outn4 gp4 gn4 igs4 vddg 0 gain_stage
cwp4 gp4 0 30f
cwn4 gn4 0 30f

vsp5 sp5 vcm dc 0 ac 0.5
vsn5 sn5 vcm dc 0 ac -0.5
rsp5 sp5 inp5 25
rsn5 sn5 inn5 25
ib5 vdd ib5 25u
xctle5 inp5 inn5 vcm 0 vdd 0 vdd outp5 outn5 ib5 vdd 0 ctle
igs5 vddg igs5 25u
xgain5 outp5 outn5 gp5 gn5 igs5 vddg 0 gain_stage
cwp5 gp5 0 30f
cwn5 gn5 0 30f

vsp6 sp6 vcm dc 0 ac 0.5
vsn6 sn6 vcm dc 0 ac -0.5
rsp6 sp6 inp6 25
rsn6 sn6 inn6 25
ib6 vdd ib6 25u
xctle6 inp6 inn6 vcm 0 vdd vdd 0 outp6 outn6 ib6 vdd 0 ctle
igs6 vddg igs6 25u
xgain6 outp6 outn6 gp6 gn6 igs6 vddg 0 gain_stage
cwp6 gp6 0 30f
cwn6 gn6 0 30f

vsp7 sp7 vcm dc 0 ac 0.5
vsn7 sn7 vcm dc 0 ac -0.5
rsp7 sp7 inp7 25
rsn7 sn7 inn7 25
ib7 vdd ib7 25u
xctle7 inp7 inn7 vcm 0 vdd vdd vdd outp7 outn7 ib7 vdd 0 ctle
igs7 vddg igs7 25u
xgain7 outp7 outn7 gp7 gn7 igs7 vddg 0 gain_stage
cwp7 gp7 0 30f
cwn7 gn7 0 30f
* calibration on at a middle code
vsp8 sp8 vcm dc 0 ac 0.5
vsn8 sn8 vcm dc 0 ac -0.5
rsp8 sp8 inp8 25
rsn8 sn8 inn8 25
ib8 vdd ib8 25u
xctle8 inp8 inn8 vcm vdd vdd 0 0 outp8 outn8 ib8 vdd 0 ctle
igs8 vddg igs8 25u
xgain8 outp8 outn8 gp8 gn8 igs8 vddg 0 gain_stage
cwp8 gp8 0 30f
cwn8 gn8 0 30f

* dc transfer at a middle code
vdiff vdiff 0 0
elp lp vcm vdiff 0 0.5
eln ln vcm vdiff 0 -0.5
iblin vdd iblin 25u
xlin lp ln vcm 0 vdd 0 0 linp linn iblin vdd 0 ctle
iglin vddg iglin 25u
xglin linp linn glp gln iglin vddg 0 gain_stage
cwlp glp 0 30f
cwln gln 0 30f

.control
set num_threads=1

op
* ten ctle instances share vdd
let ctle_ma = -i(vdd) / 10 * 1000
echo "ctle_ma = $&ctle_ma"
let out_cm_drop_v = v(vdd) - (v(outp0) + v(outn0)) / 2
echo "out_cm_drop_v = $&out_cm_drop_v"

dc vdiff -0.5 0.5 0.05
let vout = v(linp) - v(linn)
let small = (vout[11] - vout[9]) / 0.1
let large = (vout[20] - vout[0]) / 1.0
let gain_error_1vppd_db = abs(db(small) - db(large))
echo "gain_error_1vppd_db = $&gain_error_1vppd_db"

* exactly 1 MHz and 800 MHz
ac lin 17 1e6 800e6
foreach n 0 1 2 3 4 5 6 7
  let gain = db((v(outp$n) - v(outn$n)) / (v(inp$n) - v(inn$n)))
  let a0 = gain[0]
  let boost = gain[16] - gain[0]
  echo "a0_db_code$n = $&a0"
  echo "boost_db_code$n = $&boost"
  if $n = 0
    echo "boost_code0_db = $&boost"
  end
  if $n = 7
    echo "boost_code7_db = $&boost"
  end
end
let through = db((v(outp4) - v(outn4)) / (v(inp4) - v(inn4)))
let leak = db((v(outp8) - v(outn8)) / (v(inp8) - v(inn8)))
let cal_isolation_db = through[16] - leak[16]
echo "cal_isolation_db = $&cal_isolation_db"

* responses for the pole-zero fit
ac dec 20 1e6 10e9
foreach n 0 1 2 3 4 5 6 7
  let response = (v(outp$n) - v(outn$n)) / (v(inp$n) - v(inn$n))
  wrdata ctle_response_$n response
end
.endc

.end
