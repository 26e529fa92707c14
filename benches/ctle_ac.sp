ctle ac response at every code, loaded by the gain stage

vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vcm vcm 0 {0.73*vdd}

* one ctle, with its code and calibration set from the control section, so that the extracted
* netlist is loaded once. vdiff drives 25 ohm a side (50 ohm source into its termination), as dc
* for the transfer and as ac for the responses.
vdiff vdiff 0 dc 0 ac 1
elp lp vcm vdiff 0 0.5
eln ln vcm vdiff 0 -0.5
rsp lp inp 25
rsn ln inn 25
vcal cal 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
ib vdd ib 25u
xctle inp inn vcm cal code2 code1 code0 outp outn ib vdd 0 ctle

* gain stage outputs carry two summer inputs as a 30 fF estimate
igs vddg igs 25u
xgain outp outn gp gn igs 0 vddg 0 gain_stage
cwp gp 0 30f
cwn gn 0 30f

.control
set num_threads=1

op
let supply = v(vdd)
set supply = $&supply
let ctle_ma = -i(vdd) * 1000
echo "ctle_ma = $&ctle_ma"
let out_cm_drop_v = v(vdd) - (v(outp) + v(outn)) / 2
echo "out_cm_drop_v = $&out_cm_drop_v"

* dc transfer at a middle code
alter vcode2 dc = $supply
dc vdiff -0.5 0.5 0.05
let vout = v(outp) - v(outn)
let small = (vout[11] - vout[9]) / 0.1
let large = (vout[20] - vout[0]) / 1.0
let gain_error_1vppd_db = abs(db(small) - db(large))
echo "gain_error_1vppd_db = $&gain_error_1vppd_db"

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
  if $n = 0
    echo "boost_code0_db = $&boost"
  end
  if $n = 7
    echo "boost_code7_db = $&boost"
  end
  if $n = 4
    let through = gain[16]
    set through = $&through
  end

  * response for the pole-zero fit
  ac dec 20 1e6 10e9
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ctle_response_$n response
end

* calibration on at a middle code
alter vcode2 dc = $supply
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vcal dc = $supply
ac lin 17 1e6 800e6
let leak = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let cal_isolation_db = $through - leak[16]
echo "cal_isolation_db = $&cal_isolation_db"
.endc

.end
