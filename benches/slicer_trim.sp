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
* early and each run ends at most 450 ps after it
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

* direct newton oscillates from its zero start, and each op then takes some 400 iterations
* of gmin stepping, unless the front end outputs, the dac regulation loops and the trim
* summing node start near their tt levels
.nodeset v(ctle_p)=1.47 v(ctle_n)=1.47 v(gain_p)=1.47 v(gain_n)=1.47
.nodeset v(sum_p)=1.5 v(sum_n)=1.5 v(sumo_p)=1.51 v(sumo_n)=1.51
.nodeset v(xslc_de.vg)=0.56 v(xslc_ee.vg)=0.56
.nodeset v(xslc_de.tsum)=1.08 v(xslc_de.ref_p)=1.44 v(xslc_de.ref_n)=1.47

* demux input and tap gate load estimate
cqd d_even 0 5f
cqbd db_even 0 5f
cqe e_even 0 5f
cqbe eb_even 0 5f

.control
set num_threads=1
option noinit

* a run stops once the data slicer has settled. near metastability the output stage can
* hold both outputs high for a while, so both outputs and the strongarm side must agree.
* a condition first met on the last point would stop the next run at its start instead,
* so the stops end 10 ps before the run does
save v(vdd) v(d_even) v(db_even) v(xslc_de.ol) v(xslc_de.or)
stop when v(d_even) > 1.5 when v(db_even) < 0.3 when v(xslc_de.ol) < 0.3 when time < 540p
stop when v(db_even) > 1.5 when v(d_even) < 0.3 when v(xslc_de.or) < 0.3 when time < 540p

* search state lives in the const plot, so every tran sees it
setplot const
let resolution = 0.25e-3
let lsb = 2.26e-3
let phase = 0
let runs = 0
let probe = 0
let magnitude = 0
let sign = 0
let vsup = 0
let level = 0
let half = 0
let bit = 0
let last = 0
let k = 0
let gap = 0
let crossing = 0
let decision = 0
let distance = 0
let first = 0
let first_distance = 0
let low = 0
let high = 0
let low_distance = 0
let high_distance = 0
let low_known = 0
let high_known = 0
let previous = 0
let previous_distance = 0
let previous_decision = 0
let probes = 0
let estimate = 0
let step = 0
let stride = resolution / 4
let same = 0
let same_distance = 0
let flipped = 32
let code = 0
let offset_untrimmed = 0
let offset_trimmed = 0

* phase 0 brackets the untrimmed threshold, phase 1 finds the trim code at zero input and
* phase 2 brackets the threshold left at that code
while phase lt 3

  * trim code and test voltage
  let bit = 0
  while bit lt 5
    let level = (floor(magnitude / 2^bit) - 2 * floor(magnitude / 2^(bit + 1))) * vsup
    alter vtr$&bit dc = $&level
    let bit = bit + 1
  end
  let level = sign * vsup
  alter vtr5 dc = $&level
  let half = probe / 2
  alter vtp dc = $&half
  alter vtn dc = $&half
  tran 10p 0.55n
  let runs = runs + 1
  if runs gt 100
    echo "offset search still open after 100 runs"
    quit 1
  end

  * decision at the end of the run
  let vsup = v(vdd)[0]
  let last = length(time) - 1
  let decision = v(d_even)[last] gt vsup / 2

  * distance from the threshold, signed by the decision, from the time the strongarm
  * outputs part by 0.2 V. at tt that time is 272.5 ps for 1 mV and falls by 30 ps for
  * each e-fold of distance, from 50 uV to 50 mV
  let gap = abs(v(xslc_de.ol) - v(xslc_de.or))
  let k = last
  while k gt 0 and gap[k] gt 0.2
    let k = k - 1
  end
  let crossing = time[last]
  if k lt last
    let crossing = time[k] + (time[k + 1] - time[k]) * (0.2 - gap[k]) / (gap[k + 1] - gap[k])
  end
  let distance = 1e-3 * exp((272.5e-12 - crossing) / 30e-12) * (2 * decision - 1)

  * the first run is untrimmed at zero input and also gives the sign of the trim
  if runs eq 1
    let first = decision
    let first_distance = distance
    let low = -0.1
    let high = 0.1
  end

  if phase eq 1

    * trim code, the largest magnitude that keeps the untrimmed decision at zero input
    if decision eq first
      let same = magnitude
      let same_distance = distance
      let magnitude = magnitude + 1
    else
      let flipped = magnitude
      let magnitude = magnitude - 1
    end
    if flipped eq same + 1 or same eq 31
      let code = same
      let magnitude = same
      let phase = 2

      * residual bracket from zero input at this code out to 30 mV
      let probes = 0
      let stride = resolution / 4
      let previous = 0
      let previous_distance = same_distance
      let previous_decision = first
      if first eq 0
        let low = 0
        let low_distance = same_distance
        let low_known = 1
        let high = 0.03
        let high_known = 0
      else
        let high = 0
        let high_distance = same_distance
        let high_known = 1
        let low = -0.03
        let low_known = 0
      end
    end

  else

    * bracket update
    let probes = probes + 1
    if decision eq 1
      let high = probe
      let high_distance = distance
      let high_known = 1
    else
      let low = probe
      let low_distance = distance
      let low_known = 1
    end
    let previous = probe
    let previous_distance = distance
    if (decision eq previous_decision) and (runs gt 1)
      let stride = 2 * stride
    else
      let stride = resolution / 4
    end
    let previous_decision = decision

    * an untested range end that keeps the decision of the other end means the
    * threshold lies outside the range, which must not be reported as an offset
    if low ge high
      if phase eq 0
        echo "untrimmed offset beyond the 100 mV search range"
      else
        echo "trimmed offset beyond the 30 mV search range"
      end
      quit 1
    end

    if low_known and high_known and high - low le resolution
      if phase eq 0
        let offset_untrimmed = abs(low + high) / 2 * 1000

        * first code guess from the offset and a typical trim step, confirmed by runs
        let magnitude = floor(offset_untrimmed / 1000 / lsb + 0.5)
        if magnitude lt 1
          let magnitude = 1
        end
        if magnitude gt 31
          let magnitude = 31
        end
        let sign = first eq 0
        let same = 0
        let same_distance = first_distance
        let flipped = 32
        let probe = 0
        let phase = 1
      else
        let offset_trimmed = abs(low + high) / 2 * 1000
        let phase = 3
      end
    end

  end

  * next test voltage. each step covers the estimated distance and a quarter of the
  * resolution, so that the following run tends to close the bracket, and at least a
  * stride that doubles while the decision repeats, so that a poor estimate cannot creep
  if phase eq 0 or phase eq 2
    if low_known + high_known lt 2

      * one end untested, which is probed itself before a bracket may close on it
      let step = abs(previous_distance) + resolution / 4
      if step lt stride
        let step = stride
      end
      if low_known
        let probe = previous + step
        if probe ge high or high - low le resolution
          let probe = high
        end
      else
        let probe = previous - step
        if probe le low or high - low le resolution
          let probe = low
        end
      end

    else

      * both ends tested, interpolated on the signed distances, and plain bisection once
      * six probes have not closed the bracket
      let estimate = low - low_distance * (high - low) / (high_distance - low_distance)
      let step = abs(estimate - previous) + resolution / 4
      if step lt stride
        let step = stride
        if step gt (high - low) / 2
          let step = (high - low) / 2
        end
      end
      if estimate ge previous
        let probe = previous + step
      else
        let probe = previous - step
      end
      if probes ge 6
        let probe = (low + high) / 2
      end
      if probe lt low + resolution / 8
        let probe = low + resolution / 8
      end
      if probe gt high - resolution / 8
        let probe = high - resolution / 8
      end

    end
  end

end

if first eq 0
  let code = -code
end

echo "trim_code = $&code"
echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "offset_trimmed_mv = $&offset_trimmed"
.endc
.end
