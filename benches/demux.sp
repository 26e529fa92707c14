demux block bench: clk_buf, clk_div and four demux4 on prbs7 data
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clk_buf.spice
.include ../build/xschem/clk_div.spice
.include ../build/xschem/demux4.spice

.param tck=1.25n tstart=1n tbuf=50p tdin=250p k0=8

* supplies, one per block for its current
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vdmx vdd_dmx 0 {vdd}

* 800 MHz phases from 50 ohm, 50 ps edges
vckp ckp_src 0 pulse(0 {vdd} {tstart} 50p 50p {tck/2-50p} {tck})
vckn ckn_src 0 pulse({vdd} 0 {tstart} 50p 50p {tck/2-50p} {tck})
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* reset held for the first 6 ns
vrst rst_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
rrst rst_src rst 1k

xbuf ck_p ck_n clk_even clk_odd vdd_buf 0 clk_buf
xdiv clk_even clk400 clk200 clk100 rst vdd_div 0 clk_div

* slicer clock inputs, two per phase, estimate
cslc_e clk_even 0 60f
cslc_o clk_odd 0 60f

* clock wires as in the lane, estimate
cw_clk_even clk_even 0 40f
cw_clk_odd clk_odd 0 40f
cw_clk400 clk400 0 20f
cw_clk200 clk200 0 20f

* logic clock input, estimate
clogic clk100 0 10f

* prbs7 at 1.6 Gb/s split into even and odd bits, each changing tdin after its
* own slicer clock edge from a 1 kohm latch output; error halves get the inverse
vde de_src 0 pwl(
+ 0 0 1.25n 0 1.3n {vdd} 6.25n {vdd} 6.3n 0 13.75n 0 13.8n {vdd} 15n {vdd} 15.05n 0
+ 21.25n 0 21.3n {vdd} 23.75n {vdd} 23.8n 0 28.75n 0 28.8n {vdd} 30n {vdd} 30.05n 0 31.25n 0 31.3n {vdd}
+ 32.5n {vdd} 32.55n 0 36.25n 0 36.3n {vdd} 41.25n {vdd} 41.3n 0 43.75n 0 43.8n {vdd} 45n {vdd} 45.05n 0
+ 48.75n 0 48.8n {vdd} 50n {vdd} 50.05n 0 51.25n 0 51.3n {vdd} 53.75n {vdd} 53.8n 0 56.25n 0 56.3n {vdd}
+ 60n {vdd} 60.05n 0 61.25n 0 61.3n {vdd} 62.5n {vdd} 62.55n 0 63.75n 0 63.8n {vdd} 65n {vdd} 65.05n 0
+ 67.5n 0 67.55n {vdd} 73.75n {vdd} 73.8n 0 75n 0 75.05n {vdd} 76.25n {vdd} 76.3n 0
+ ) td={tstart+tbuf+tdin+(k0-1)*tck}
vdo do_src 0 pwl(
+ 0 0 1.25n 0 1.3n {vdd} 5n {vdd} 5.05n 0 8.75n 0 8.8n {vdd} 10n {vdd} 10.05n 0
+ 12.5n 0 12.55n {vdd} 13.75n {vdd} 13.8n 0 16.25n 0 16.3n {vdd} 18.75n {vdd} 18.8n 0 20n 0 20.05n {vdd}
+ 22.5n {vdd} 22.55n 0 23.75n 0 23.8n {vdd} 25n {vdd} 25.05n 0 26.25n 0 26.3n {vdd} 28.75n {vdd} 28.8n 0
+ 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 36.25n 0 36.3n {vdd} 38.75n {vdd} 38.8n 0 42.5n 0 42.55n {vdd}
+ 45n {vdd} 45.05n 0 46.25n 0 46.3n {vdd} 47.5n {vdd} 47.55n 0 50n 0 50.05n {vdd} 51.25n {vdd} 51.3n 0
+ 52.5n 0 52.55n {vdd} 56.25n {vdd} 56.3n 0 57.5n 0 57.55n {vdd} 61.25n {vdd} 61.3n 0 63.75n 0 63.8n {vdd}
+ 66.25n {vdd} 66.3n 0 68.75n 0 68.8n {vdd} 70n {vdd} 70.05n 0 71.25n 0 71.3n {vdd} 72.5n {vdd} 72.55n 0
+ 73.75n 0 73.8n {vdd} 75n {vdd} 75.05n 0 76.25n 0 76.3n {vdd} 81.25n {vdd} 81.3n 0
+ ) td={tstart+tbuf+tdin+(k0-0.5)*tck}
vee ee_src 0 pwl(
+ 0 0 6.25n 0 6.3n {vdd} 13.75n {vdd} 13.8n 0 15n 0 15.05n {vdd} 21.25n {vdd} 21.3n 0
+ 23.75n 0 23.8n {vdd} 28.75n {vdd} 28.8n 0 30n 0 30.05n {vdd} 31.25n {vdd} 31.3n 0 32.5n 0 32.55n {vdd}
+ 36.25n {vdd} 36.3n 0 41.25n 0 41.3n {vdd} 43.75n {vdd} 43.8n 0 45n 0 45.05n {vdd} 48.75n {vdd} 48.8n 0
+ 50n 0 50.05n {vdd} 51.25n {vdd} 51.3n 0 53.75n 0 53.8n {vdd} 56.25n {vdd} 56.3n 0 60n 0 60.05n {vdd}
+ 61.25n {vdd} 61.3n 0 62.5n 0 62.55n {vdd} 63.75n {vdd} 63.8n 0 65n 0 65.05n {vdd} 67.5n {vdd} 67.55n 0
+ 73.75n 0 73.8n {vdd} 75n {vdd} 75.05n 0 76.25n 0 76.3n {vdd} 81.25n {vdd} 81.3n 0
+ ) td={tstart+tbuf+tdin+(k0-1)*tck}
veo eo_src 0 pwl(
+ 0 0 5n 0 5.05n {vdd} 8.75n {vdd} 8.8n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0
+ 13.75n 0 13.8n {vdd} 16.25n {vdd} 16.3n 0 18.75n 0 18.8n {vdd} 20n {vdd} 20.05n 0 22.5n 0 22.55n {vdd}
+ 23.75n {vdd} 23.8n 0 25n 0 25.05n {vdd} 26.25n {vdd} 26.3n 0 28.75n 0 28.8n {vdd} 30n {vdd} 30.05n 0
+ 35n 0 35.05n {vdd} 36.25n {vdd} 36.3n 0 38.75n 0 38.8n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd}
+ 46.25n {vdd} 46.3n 0 47.5n 0 47.55n {vdd} 50n {vdd} 50.05n 0 51.25n 0 51.3n {vdd} 52.5n {vdd} 52.55n 0
+ 56.25n 0 56.3n {vdd} 57.5n {vdd} 57.55n 0 61.25n 0 61.3n {vdd} 63.75n {vdd} 63.8n 0 66.25n 0 66.3n {vdd}
+ 68.75n {vdd} 68.8n 0 70n 0 70.05n {vdd} 71.25n {vdd} 71.3n 0 72.5n 0 72.55n {vdd} 73.75n {vdd} 73.8n 0
+ 75n 0 75.05n {vdd} 76.25n {vdd} 76.3n 0
+ ) td={tstart+tbuf+tdin+(k0-0.5)*tck}
rde de_src din_de 1k
rdo do_src din_do 1k
ree ee_src din_ee 1k
reo eo_src din_eo 1k

* data halves also drive the other summer's feedback input and a wire, estimate
cfb_de din_de 0 25f
cfb_do din_do 0 25f

xde din_de clk_even clk400 clk200 de3 de2 de1 de0 vdd_dmx 0 demux4
xdo din_do clk_odd clk400 clk200 do3 do2 do1 do0 vdd_dmx 0 demux4
xee din_ee clk_even clk400 clk200 ee3 ee2 ee1 ee0 vdd_dmx 0 demux4
xeo din_eo clk_odd clk400 clk200 eo3 eo2 eo1 eo0 vdd_dmx 0 demux4

* logic inputs, estimate
cde3 de3 0 5f
cde2 de2 0 5f
cde1 de1 0 5f
cde0 de0 0 5f
cdo3 do3 0 5f
cdo2 do2 0 5f
cdo1 do1 0 5f
cdo0 do0 0 5f
cee3 ee3 0 5f
cee2 ee2 0 5f
cee1 ee1 0 5f
cee0 ee0 0 5f
ceo3 eo3 0 5f
ceo2 eo2 0 5f
ceo1 eo1 0 5f
ceo0 eo0 0 5f

.control
set num_threads=1
let tck = 1.25e-9
let tstart = 1e-9
let tdin = 250e-12
let k0 = 8
let nb = 64

* clk_buf delay on the first clock edge, so that din follows the buffered clock by
* exactly tdin. later edges give the same delay within 0.1 ps
tran 1p 1.3n 0 5p
linearize v(ck_p) v(clk_even) v(vdd_buf)
let dt = 1e-12
let vh = v(vdd_buf)[0] / 2
let i0 = floor((tstart - 50e-12) / dt)
let ix = vector(301)
let w = v(ck_p)[i0, i0 + 300]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_in = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let w = v(clk_even)[i0, i0 + 300]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_out = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let tbuf = t_out - t_in
alterparam tbuf = $&tbuf
set tbuf = $&tbuf
reset

* steps of up to 20 ps put the divider edges at most 2.5 ps later than steps of 10 ps,
* inside the 5 ps grid that the figures are read on. the run ends about 3 ns after the
* last compared word has been read
tran 5p 93n 0 20p
linearize v(ck_p) v(ck_n) v(clk_even) v(clk_odd) v(clk400) v(clk200) v(clk100) v(vdd_buf) v(din_de) v(din_do) v(din_ee) v(din_eo) v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3) v(ee0) v(ee1) v(ee2) v(ee3) v(eo0) v(eo1) v(eo2) v(eo3) v(xde.r) v(xdo.r) i(vbuf) i(vdiv) i(vdmx)
let dt = 5e-12
let nt = 250
let tbuf = $tbuf
let vh = v(vdd_buf)[0] / 2
let t0 = tstart + 25e-12 + tbuf
let nedge = floor((93e-9 - t0) / tck) - 4
let ix = vector(101)

* skew between the phases, one steady edge
let i0 = floor((t0 + 40 * tck - 200e-12) / dt)
let w = v(ck_p)[i0, i0 + 100]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_p = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let w = v(clk_even)[i0, i0 + 100]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_e = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let i0 = i0 + nt / 2
let w = v(ck_n)[i0, i0 + 100]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_n = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let w = v(clk_odd)[i0, i0 + 100]
let f = vecmin(ix + 1e9 * (w lt vh))
let t_o = (i0 + f - 1 + (vh - w[f-1]) / (w[f] - w[f-1])) * dt
let skew = abs((t_o - t_n) - (t_e - t_p))

* clk400 edge behind clk_even
let i0 = floor(t_e / dt)
let h = v(clk400)[i0, i0 + nt] gt vh
let c = abs(h[1, nt] - h[0, nt - 1])
let iq = vector(nt)
let f = vecmin(iq + 1e9 * (c eq 0))
let phase400 = (f + 0.5) * dt + i0 * dt - t_e

* bits sent, read mid-bit from each din
let sde = vector(nb)
let sdo = vector(nb)
let see = vector(nb)
let seo = vector(nb)
let n = 0
while n lt nb
  let ie = floor((t0 + (k0 + n) * tck + tdin + tck / 2) / dt + 0.5)
  let io = ie + nt / 2
  let sde[n] = v(din_de)[ie] gt vh
  let sdo[n] = v(din_do)[io] gt vh
  let see[n] = v(din_ee)[ie] gt vh
  let seo[n] = v(din_eo)[io] gt vh
  let n = n + 1
end

* words at each rising clk200 edge, read where clk100 captures them
let wedge = vector(40)
let wde = vector(160)
let wdo = vector(160)
let wee = vector(160)
let weo = vector(160)
let nw = 0
let prev = 1
let m = 1
while m lt nedge
  let lvl = v(clk200)[floor((t0 + m * tck + 1e-9) / dt + 0.5)] gt vh
  if (lvl eq 1) & (prev eq 0)
    let wedge[nw] = m
    let is = floor((t0 + (m + 2) * tck + 1e-9) / dt + 0.5)
    let j = 4 * nw
    let wde[j] = v(de0)[is] gt vh
    let wde[j + 1] = v(de1)[is] gt vh
    let wde[j + 2] = v(de2)[is] gt vh
    let wde[j + 3] = v(de3)[is] gt vh
    let wdo[j] = v(do0)[is] gt vh
    let wdo[j + 1] = v(do1)[is] gt vh
    let wdo[j + 2] = v(do2)[is] gt vh
    let wdo[j + 3] = v(do3)[is] gt vh
    let wee[j] = v(ee0)[is] gt vh
    let wee[j + 1] = v(ee1)[is] gt vh
    let wee[j + 2] = v(ee2)[is] gt vh
    let wee[j + 3] = v(ee3)[is] gt vh
    let weo[j] = v(eo0)[is] gt vh
    let weo[j + 1] = v(eo1)[is] gt vh
    let weo[j + 2] = v(eo2)[is] gt vh
    let weo[j + 3] = v(eo3)[is] gt vh
    let nw = nw + 1
  end
  let prev = lvl
  let m = m + 1
end

* fixed word map, rx_data[2k] from even dout[k] and rx_data[2k+1] from odd dout[k]
* both halves share one latency, so an odd group a word off shows as errors
* latency counts clk800 cycles from the slicer edge of the dout[3] bit to the
* clk_even edge that launches clk200
let best = 1e9
let lbest = -1
let nbits = 0
let l = 0
while l lt 12
  let err = 0
  let cnt = 0
  let w = 0
  while w lt nw
    let n = wedge[w] - k0 - l - 3
    if (n ge 0) & (n + 3 lt nb)
      let k = 0
      while k lt 4
        let j = 4 * w + k
        let err = err + (wde[j] ne sde[n + k]) + (wdo[j] ne sdo[n + k])
        let err = err + (wee[j] ne see[n + k]) + (weo[j] ne seo[n + k])
        let cnt = cnt + 4
        let k = k + 1
      end
    end
    let w = w + 1
  end
  if (err lt best) & (cnt gt 100)
    let best = err
    let lbest = l
    let nbits = cnt
  end
  let l = l + 1
end

* dout settling after each clk200 rising edge, and its margin to the next
* clk100 edge, which must fall on the clk200 falling edge
let iy = vector(2 * nt + 1)
let iw = vector(2 * nt)
let tmax = 0
let cmargin = 1
let offset = 0
let rx_first = 1
let rx_last = 0
let w = 0
while w lt nw
  let i0 = floor((t0 + wedge[w] * tck) / dt)
  let h = v(clk200)[i0, i0 + nt] gt vh
  let ir = i0 + vecmin(iq + 1e9 * (h[0, nt - 1] lt 0.5))
  let i1 = i0 + 2 * nt
  let h = v(clk200)[i1, i1 + nt] gt vh
  let fall = vecmin(iq + 1e9 * (abs(h[1, nt] - h[0, nt - 1]) eq 0))
  let h = v(clk100)[i1, i1 + nt] gt vh
  let edge = vecmin(iq + 1e9 * (abs(h[1, nt] - h[0, nt - 1]) eq 0))
  let offset = max(offset, abs(edge - fall) * dt)
  let late = 0
  let early = 1e9
  foreach nd de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3
    let h = v({$nd})[ir, ir + 2 * nt] gt vh
    let late = max(late, vecmax(iy * (h ne h[2 * nt])))
    let early = min(early, vecmin(iy + 1e9 * (h eq h[0])))
  end
  let tmax = max(tmax, late * dt)
  let cmargin = min(cmargin, (i1 + edge - ir - late) * dt)

  * rx lines against the clk100 edge before them, the logic's input delays
  if (w gt 0) & (early lt 1e8)
    let ip = ir - 3 * nt
    let h = v(clk100)[ip, ip + 2 * nt] gt vh
    let prior = ip + vecmin(iw + 1e9 * (abs(h[1, 2 * nt] - h[0, 2 * nt - 1]) eq 0))
    let rx_first = min(rx_first, (ir + early - prior) * dt)
    let rx_last = max(rx_last, (ir + late - prior) * dt)
  end
  let w = w + 1
end

* first-stage sampling margins, data halves, both clk400 edges
let margin = 1
let ir2 = vector(2 * nt)
foreach inst xde xdo
  let m = k0
  while m lt nedge - 2
    let i0 = floor((t0 + m * tck) / dt)
    let h = v(clk400)[i0, i0 + nt] gt vh
    let c = abs(h[1, nt] - h[0, nt - 1])
    let f = vecmin(iq + 1e9 * (c eq 0))
    if f lt nt
      let ic = i0 + f
      let hr = v({$inst}.r)[ic - nt, ic + nt] gt vh
      let cr = abs(hr[1, 2 * nt] - hr[0, 2 * nt - 1])
      let before = vecmax((ir2 + 1) * cr * (ir2 lt nt))
      let after = vecmin(ir2 + 1e9 * (cr eq 0) + 1e9 * (ir2 lt nt))
      let margin = min(margin, min((nt - before) * dt, (after + 1 - nt) * dt))
    end
    let m = m + 1
  end
end

let skew_ps = floor(skew * 1e13 + 0.5) / 10
let buf_ps = floor(tbuf * 1e13 + 0.5) / 10
let phase_ps = floor(phase400 * 1e12 + 0.5)
let lat_e = lbest
let lat_o = lbest - 0.5
let delay_ps = floor(tmax * 1e12 + 0.5)
let dmargin_ps = floor(cmargin * 1e12 + 0.5)
let offset_ps = floor(offset * 1e12 + 0.5)
let rx_min_ps = floor(rx_first * 1e12 + 0.5)
let rx_max_ps = floor(rx_last * 1e12 + 0.5)
let smargin_ps = floor(margin * 1e12 + 0.5)
let ibuf = floor(-mean(i(vbuf)[4000, 16000]) * 1e6 + 0.5) / 1000
let idiv = floor(-mean(i(vdiv)[4000, 16000]) * 1e6 + 0.5) / 1000
let idmx = floor(-mean(i(vdmx)[4000, 16000]) / 4 * 1e6 + 0.5) / 1000
echo "order_errors = $&best"
echo "order_bits = $&nbits"
echo "latency_even_cycles = $&lat_e"
echo "latency_odd_cycles = $&lat_o"
echo "dout_delay_ps = $&delay_ps"
echo "dout_margin_ps = $&dmargin_ps"
echo "clk100_offset_ps = $&offset_ps"
echo "clk100_to_rx_min_ps = $&rx_min_ps"
echo "clk100_to_rx_max_ps = $&rx_max_ps"
echo "sample_margin_ps = $&smargin_ps"
echo "clk400_phase_ps = $&phase_ps"
echo "buf_delay_ps = $&buf_ps"
echo "skew_ps = $&skew_ps"
echo "clk_buf_ma = $&ibuf"
echo "clk_div_ma = $&idiv"
echo "demux4_ma = $&idmx"
.endc
.end
