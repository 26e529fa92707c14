slicer_trim: offset of the path from the ctle input to the even data slicer, before and after trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/ctle.spice
.include ../build/xschem/gain_stage.spice
.include ../build/xschem/summer.spice
.include ../build/xschem/slicer.spice

.param edge=50p

* klu, because the extracted ctle brings some four hundred devices
.option klu

* supplies and bias
vvdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
iref vdd ibias_in 100u
xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias

* odd slicers are not simulated, so their bias outputs see a diode-like load
rdo ib_slc_do 0 24k
reo ib_slc_eo 0 24k

* termination centre tap and terminated pads
vcm vcm_src 0 {0.73*vdd}
rcm vcm_src vcm 250
rtp vcm pad_p 50
rtn vcm pad_n 50

* ctle in calibration at code 3
xctle pad_p pad_n vcm hi lo hi hi ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain 0 vdd 0 gain_stage

* even summer at tap 0, odd summer as the second gain stage load
* with its two slicers as an input estimate
xsum_e gain_p gain_n lo hi lo lo lo lo lo lo lo sum_p sum_n ib_sum_e vdd 0 summer
xsum_o gain_p gain_n lo hi lo lo lo lo lo lo lo sumo_p sumo_n ib_sum_o vdd 0 summer
cwo_p sumo_p 0 20f
cwo_n sumo_n 0 20f

* test voltage at the data slicer input, split between the two sides
vtp slc_p sum_p dc 0
vtn sum_n slc_n dc 0

* 800 MHz clock through 50 ohm. nothing moves before its first edge, so the edge comes
* early and each run ends 450 ps after it
vck ck_src 0 pulse(0 {vdd} {100p-edge/2} {edge} {edge} {625p-edge} 1.25n)
rck ck_src clk 50

* trim code of the data slicer
vtr5 tr5 0 0
vtr4 tr4 0 0
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0

* even data and error slicers on the summer output
xslc_de slc_p slc_n clk tr5 tr4 tr3 tr2 tr1 tr0 lo lo lo lo lo lo lo ib_slc_de d_even db_even vdd 0 slicer
xslc_ee sum_p sum_n clk lo lo lo lo lo lo lo lo lo lo lo lo lo ib_slc_ee e_even eb_even vdd 0 slicer

* start the dac regulation loops near their level, so each op skips gmin stepping
.nodeset v(xslc_de.vg)=0.56 v(xslc_ee.vg)=0.56

* demux input and tap gate load estimate
cqd d_even 0 5f
cqbd db_even 0 5f
cqe e_even 0 5f
cqbe eb_even 0 5f

.control
set num_threads=1
option noinit

* search state lives in the const plot, so every tran sees it
setplot const
let vsup = 0
let decision = 0
let first = 0
let lower = 0
let upper = 0
let middle = 0
let qfinal = 0
let half = 0
let step = 0
let bit = 0
let weight = 0
let code = 0
let offset_untrimmed = 0
let offset_trimmed = 0

* untrimmed offset by bisection on the test voltage, whose first step at zero input
* also gives the sign of the trim
let lower = -0.1
let upper = 0.1
let step = 0
while step lt 10
  let middle = (lower + upper) / 2
  let half = middle / 2
  alter vtp dc = $&half
  alter vtn dc = $&half
  tran 10p 0.55n
  let vsup = v(vdd)[0]
  let qfinal = v(d_even)[length(v(d_even)) - 1]
  let decision = qfinal gt vsup / 2
  if step eq 0
    let first = decision
  end
  if decision gt 0
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let offset_untrimmed = abs(lower + upper) / 2 * 1000

* trim magnitude msb first
alter vtp dc = 0
alter vtn dc = 0
if first eq 0
  alter vtr5 dc = $&vsup
end
let bit = 4
let code = 0
while bit ge 0
  let weight = 2^bit
  alter vtr$&bit dc = $&vsup
  tran 10p 0.55n
  let qfinal = v(d_even)[length(v(d_even)) - 1]
  let decision = qfinal gt vsup / 2
  if decision eq first
    let code = code + weight
  else
    alter vtr$&bit dc = 0
  end
  let bit = bit - 1
end
if first eq 0
  let code = -code
end

* residual offset at the chosen code
let lower = -0.03
let upper = 0.03
let step = 0
while step lt 8
  let middle = (lower + upper) / 2
  let half = middle / 2
  alter vtp dc = $&half
  alter vtn dc = $&half
  tran 10p 0.55n
  let qfinal = v(d_even)[length(v(d_even)) - 1]
  if qfinal gt vsup / 2
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let offset_trimmed = abs(lower + upper) / 2 * 1000

echo "trim_code = $&code"
echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "offset_trimmed_mv = $&offset_trimmed"
.endc
.end
