slicer trim and level dac steps, thresholds found by bisection
* run from benches/design; change the corner by including another slicer_corner_*.spice
.include slicer_corner_tt.spice
.include ../../build/xschem/slicer.spice

.param vcm={vdd-0.35}

vvdd vdd 0 {vdd}
ib vdd ibias 25u

vck ck_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
rck ck_src clk 50

* differential test voltage, split so the input common mode holds
vinp inp_src 0 {vcm}
vtp inp_test inp_src dc 0
vinn inn_src 0 {vcm}
vtn inn_src inn_test dc 0
rinp inp_test in_p 300
rinn inn_test in_n 300

vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vl6 l6 0 0
vl5 l5 0 0
vl4 l4 0 0
vl3 l3 0 0
vl2 l2 0 0
vl1 l1 0 0
vl0 l0 0 0

x1 in_p in_n clk t5 t4 t3 t2 t1 t0 l6 l5 l4 l3 l2 l1 l0 ibias q qb vdd 0 slicer
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
option noinit

setplot const
let vsup = 0
let lower = 0
let upper = 0
let middle = 0
let half = 0
let qfinal = 0
let step = 0
let case = 0
let code = 0
let bit = 0
let bitval = 0
let threshold = vector(13)

* level codes of cases 3 to 12, in pairs across the major carries
* vector(n) counts up from 0, so it is cleared before the codes are set
let levels = vector(13) * 0
let levels[3] = 1
let levels[4] = 15
let levels[5] = 16
let levels[6] = 31
let levels[7] = 32
let levels[8] = 63
let levels[9] = 64
let levels[10] = 95
let levels[11] = 96
let levels[12] = 127

op
let vsup = v(vdd)
print v(x1.ref_p) v(x1.ref_n) v(x1.xrep) v(x1.vtap)

* cases: zero, trim +31, trim -31, then the level codes above
while case lt 13
  alter vt5 dc = 0
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  if case eq 2
    alter vt5 dc = $&vsup
  end
  if (case eq 1) or (case eq 2)
    alter vt4 dc = $&vsup
    alter vt3 dc = $&vsup
    alter vt2 dc = $&vsup
    alter vt1 dc = $&vsup
    alter vt0 dc = $&vsup
  end
  let code = levels[case]
  let bit = 0
  while bit lt 7
    let bitval = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    if bitval gt 0.5
      alter vl$&bit dc = $&vsup
    else
      alter vl$&bit dc = 0
    end
    let bit = bit + 1
  end

  * full scale reaches about 0.8 V at ff_cold, so the search spans 1.2 V
  let lower = -0.2
  let upper = 1.0
  let step = 0
  while step lt 16
    let middle = (lower + upper) / 2
    let half = middle / 2
    alter vtp dc = $&half
    alter vtn dc = $&half
    tran 5p 1.2n
    let qfinal = v(q)[length(v(q)) - 1]
    if qfinal gt vsup / 2
      let upper = middle
    else
      let lower = middle
    end
    let step = step + 1
  end
  let threshold[case] = (lower + upper) / 2 * 1000
  let case = case + 1
end

let offset_mv = threshold[0]
let trim_lsb_mv = (threshold[1] - threshold[2]) / 62
let trim_pos_mv = threshold[1] - threshold[0]
let trim_neg_mv = threshold[0] - threshold[2]
let level_step1_mv = threshold[3] - threshold[0]
let level_64_mv = threshold[9] - threshold[0]
let level_full_mv = threshold[12] - threshold[0]
let level_lsb_mv = level_full_mv / 127

* steps across the carries 0-1, 15-16, 31-32, 63-64 and 95-96
let carries = vector(5)
let carries[0] = level_step1_mv
let carries[1] = threshold[5] - threshold[4]
let carries[2] = threshold[7] - threshold[6]
let carries[3] = threshold[9] - threshold[8]
let carries[4] = threshold[11] - threshold[10]
let level_carry_min_mv = vecmin(carries)
let level_carry_max_mv = vecmax(carries)
echo "offset_mv = $&offset_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "level_step1_mv = $&level_step1_mv"
echo "level_64_mv = $&level_64_mv"
echo "level_full_mv = $&level_full_mv"
echo "level_lsb_mv = $&level_lsb_mv"
echo "level_carry_min_mv = $&level_carry_min_mv"
echo "level_carry_max_mv = $&level_carry_max_mv"
.endc
.end
