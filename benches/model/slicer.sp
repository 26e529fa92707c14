slicer threshold against trim and level codes, transient bisection behind the summer
@includes@

vdd vdd 0 {vdd}
iref vdd ibias_in 100u
xbias ibias_in ib_ctle ib_gain ib_sum_e ib_sum_o ib_slc_de ib_slc_do ib_slc_ee ib_slc_eo vdd 0 bias
rload_ctle ib_ctle 0 24k
rload_gain ib_gain 0 24k
rload_sum_o ib_sum_o 0 24k
rload_slc_do ib_slc_do 0 24k
rload_slc_eo ib_slc_eo 0 24k

* summer at tap 0 with its input held at the gain stage output level
vinput input_cm 0 {vdd-0.35}
rinput_p input_cm input_p 500
rinput_n input_cm input_n 500
vdfb_p dfb_p 0 {vdd}
vdfb_n dfb_n 0 0
xsum input_p input_n dfb_p dfb_n 0 0 0 0 0 0 0 sum_p sum_n ib_sum_e vdd 0 summer

* test voltage between the summer and both slicers, split between the sides
vtest_p slice_p sum_p dc 0
vtest_n sum_n slice_n dc 0

* 800 MHz clock through 50 ohm, one evaluation at 0.1 ns
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1.25n)
rclock clock_source clock 50

* trim (sign and magnitude) and level codes of the slicer under test, set by the search
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlevel6 level6 0 0
vlevel5 level5 0 0
vlevel4 level4 0 0
vlevel3 level3 0 0
vlevel2 level2 0 0
vlevel1 level1 0 0
vlevel0 level0 0 0

* slicer under test and its partner on the same summer output at codes 0
xdut slice_p slice_n clock trim5 trim4 trim3 trim2 trim1 trim0 level6 level5 level4 level3 level2
+ level1 level0 ib_slc_de q qb vdd 0 slicer
xpartner slice_p slice_n clock 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_slc_ee partner_q partner_qb vdd 0 slicer

* tap gate, demux input and wire estimates
cq q 0 20f
cqb qb 0 20f
cpartner_q partner_q 0 20f
cpartner_qb partner_qb 0 20f

* start the level dac regulation loops near their level, so each op skips gmin stepping
.nodeset v(xdut.vg)=0.56 v(xpartner.vg)=0.56
* both latches hold a previous decision of 0 rather than their metastable point
.ic v(q)=0 v(qb)={vdd} v(partner_q)=0 v(partner_qb)={vdd}

.control
set num_threads=1
option noinit

* search state lives in the const plot, so every tran sees it
setplot const
let vsup = 0
let offset = 0
let lower = 0
let upper = 0
let first_lower = 0
let first_upper = 0
let middle = 0
let half = 0
let step = 0
let steps = 0
let index = 0
let other = 0
let kind = 0
let code = 0
let trim = 0
let level = 0
let bit = 0
let value = 0
let below = 0
let above = 0
let below_value = 0
let above_value = 0
let predicted = 0
let margin = 0
let decision = 0
let outside = 0
let slope = vector(3) * 0
let anchored = vector(3) * 0
let guess = vector(3) * 0
@cases@
let threshold = vector(cases) * 0
let resolution = 4e-4

op
let vsup = v(vdd)
let offset = v(sum_p) - v(sum_n)

* case kinds: 0 for the zero codes (first), 1 for trim, 2 for level. a kind's first case
* anchors its slope within 35% of a guess, a later case is searched about the line between
* its measured neighbours of the same kind, or on the slope past the last one. a threshold
* found at the edge of its bracket is searched again over the whole range.
let index = 0
while index lt cases
  let kind = case_kind[index]
  let code = case_code[index]
  let trim = case_trim[index]
  let level = case_level[index]

  * code bits
  let value = vsup * (trim lt 0)
  alter vtrim5 dc = $&value
  let bit = 0
  while bit lt 7
    let value = vsup * (floor(abs(trim) / 2^bit) - 2 * floor(abs(trim) / 2^(bit + 1)))
    if bit lt 5
      alter vtrim$&bit dc = $&value
    end
    let value = vsup * (floor(level / 2^bit) - 2 * floor(level / 2^(bit + 1)))
    alter vlevel$&bit dc = $&value
    let bit = bit + 1
  end

  * bracket
  if kind eq 0
    let lower = -0.02
    let upper = 0.02
  else
    let below = -1000
    let above = 1000
    let other = 0
    while other lt index
      if (case_kind[other] eq 0) or (case_kind[other] eq kind)
        if (case_code[other] lt code) and (case_code[other] gt below)
          let below = case_code[other]
          let below_value = threshold[other]
        end
        if (case_code[other] gt code) and (case_code[other] lt above)
          let above = case_code[other]
          let above_value = threshold[other]
        end
      end
      let other = other + 1
    end
    if (below gt -1000) and (above lt 1000)
      let predicted = below_value + (above_value - below_value) * (code - below) / (above - below)
      let margin = 0.001 + 0.04 * abs(above_value - below_value)
    else
      if anchored[kind] gt 0
        let predicted = threshold[0] + slope[kind] * code
        let margin = 0.001 + 0.03 * abs(predicted - threshold[0])
      else
        let predicted = threshold[0] + guess[kind] * code
        let margin = 0.35 * abs(guess[kind] * code)
      end
    end
    let lower = predicted - margin
    let upper = predicted + margin
  end

  * bisection on the test voltage
  let outside = 1
  while outside gt 0
    let first_lower = lower
    let first_upper = upper
    let steps = ceil(log((upper - lower) / resolution) / log(2))
    let step = 0
    while step lt steps
      let middle = (lower + upper) / 2
      let half = middle / 2
      alter vtest_p dc = $&half
      alter vtest_n dc = $&half
      tran 5p 0.6n 0 20p
      let decision = v(q)[length(v(q)) - 1] gt v(qb)[length(v(qb)) - 1]
      if decision gt 0
        let upper = middle
      else
        let lower = middle
      end
      let step = step + 1
    end
    let outside = 0
    if (lower eq first_lower) or (upper eq first_upper)
      let outside = 1
      echo "case $&index: threshold outside the bracket, searched again over the whole range"
      let lower = -0.4
      let upper = 1.6
      if (first_lower eq -0.4) and (first_upper eq 1.6)
        let outside = 0
        let threshold[index] = 10
      end
    end
  end
  if threshold[index] lt 10
    let threshold[index] = (lower + upper) / 2
  end
  if (kind gt 0) and (anchored[kind] eq 0)
    let slope[kind] = (threshold[index] - threshold[0]) / code
    let anchored[kind] = 1
  end
  let index = index + 1
end

* clock to latched output of the first case with 30 mV of overdrive
let value = 0
alter vtrim5 dc = 0
let bit = 0
while bit lt 7
  if bit lt 5
    alter vtrim$&bit dc = 0
  end
  alter vlevel$&bit dc = 0
  let bit = bit + 1
end
let half = (threshold[0] + 0.03) / 2
alter vtest_p dc = $&half
alter vtest_n dc = $&half
tran 1p 0.6n 0 5p
let vhalf = vsup / 2
meas tran clock_edge when v(clock)=vhalf rise=1
meas tran q_edge when v(q)=vhalf rise=1
meas tran qb_edge when v(qb)=vhalf fall=1
let latched = ((q_edge gt qb_edge) * q_edge + (q_edge le qb_edge) * qb_edge) - clock_edge
set latched = $&latched
setplot const
let clock_to_q = threshold * 0 + $latched
let threshold = threshold + offset
write slicer.raw case_kind case_trim case_level case_code threshold clock_to_q
quit 0
.endc
.end
