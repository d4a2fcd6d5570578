* trim: input-referred gain, quantization and range of the threshold trim (sa_core + trimdac)
* sa_core reads a static differential input at the supply common mode while trimdac drives its
* plates; for each of the codes 0, 15, 16 and 31 a binary search on the input finds the trip
* point vos(code), the input at which Q changes (Q = 1 when INP > INN, so Q = 1 above the trip).
* Each step of a search is one short transient: CLK at 250 MHz, the decision of the 3rd
* evaluation read on Q. The input is equal on both sides during storage (bitlines equalized) and
* parts to +-vd/2 around the supply while PCHB is high, as in a read; each side reaches the input
* through 1 kohm into a 70 fF bitline-like load.
* Static transfer: VBP - VBN at each of the 32 codes (operating points, one run).
* Figures (all from this simulation):
*   vos0_mv, vos15_mv, vos16_mv, vos31_mv   trip points, input-referred, mV
*   step_max_mv      largest step of VBP - VBN between adjacent codes, static, mV (nominal 2)
*   dac_span_mv      VBP - VBN at code 31 minus code 0, static, mV (nominal 62)
*   g                |vos(31) - vos(0)| / 62 mV: input-referred trim gain against the nominal step
*   g_lo, g_hi       input-referred gain against the static VBP - VBN, each half of the range
*                    (centre to code 0, centre to code 31): the transfer is not quite linear
*   quant_avg_mv     half the largest step at the mean gain: |vos(31)-vos(0)|/dac_span x step_max/2
*   quant_mv         half the largest input-referred step, at the larger half-range gain:
*                    max(g_lo, g_hi) x step_max/2
*   range_p_mv       |vos(31) - centre|, centre = (vos(15) + vos(16))/2 (the code-15.5 point)
*   range_n_mv       |vos(0) - centre|
*   range_mv         the smaller of the two
*   g_ok             1 if 0.92 <= g <= 1.0, else 0
* Each search: 10 halvings of +-48 mV (0.09 mV final bracket, vos its middle). One that ends on an
* end of the bracket found no trip point: then no figure is printed, and the rows fail as missing.
.param vbmid=0.09
.param rref=20
.param tch=1.2n
.param tedge=70p
Vdd vdd 0 {vdd}
* references around vbmid, +-15.5 mV, through 20 ohm each (reference buffers); they sink the
* plates' pumped charge
Vrl rl 0 {vbmid-15.5m}
Rrl rl vrefl {rref}
Vrh rh 0 {vbmid+15.5m}
Rrh rh vrefh {rref}
* code bits: static levels through 1 kohm (set by alter)
Vt4 c4 0 0
Vt3 c3 0 0
Vt2 c2 0 0
Vt1 c1 0 0
Vt0 c0 0 0
Rt4 c4 t4 1k
Rt3 c3 t3 1k
Rt2 c2 t2 1k
Rt1 c1 t1 1k
Rt0 c0 t0 1k
Xdac vrefl vrefh t4 t3 t2 t1 t0 0 vbp vbn vdd 0 trimdac
* clock: 250 MHz, 1.2 ns high at mid-swing, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tch-tedge} 4n)
Rclk clks clk 200
* input: vd (V, set by alter) applied as +-vd/2 around the supply while PCHB is high (the bitlines
* part from CLK rise until the precharge equalizes them again after the latch has fired), so it
* is equal on both sides during storage, as in a read
Vdv dv 0 0
* the 2nd evaluation sees vd + 0.1 V (> 50 mV: Q = 1), so Q = 0 after the 3rd is always a real
* decision; a latch that does not decide leaves Q at 1 and drives the search to its low end,
* which fails. The 1st evaluation follows the operating point (sources not yet stored): unused.
Vw0 w0 0 pwl(0 0 3n 0 3.07n 1 7n 1 7.07n 0)
Binp inps 0 V = {vdd} + 0.5*(v(dv) + 0.1*v(w0))*v(pchb)/{vdd}
Binn inns 0 V = {vdd} - 0.5*(v(dv) + 0.1*v(w0))*v(pchb)/{vdd}
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f
Xsa inp inn vbp vbn clk pchb q qb vdd 0 sa_core
* loads: PCHB drives two precharge blocks and the write driver (~15 fF); Q, QB the logic (~10 fF)
Cpch pchb 0 15f
Cq q 0 10f
Cqb qb 0 10f
.save v(q) v(vbp) v(vbn) v(vdd)
.control
set num_threads=1
* the decision of the 3rd evaluation (CLK falls at 9.4 ns) is read on Q at 11.4 ns
op
let tmp = v(vdd)
set vh = "$&tmp"
* ---- static transfer: all 32 codes, operating points ----
setplot const
let vd = vector(32)
let k = 0
while k < 32
  alter vt0 dc = (k % 2)*$vh
  alter vt1 dc = (floor(k/2) % 2)*$vh
  alter vt2 dc = (floor(k/4) % 2)*$vh
  alter vt3 dc = (floor(k/8) % 2)*$vh
  alter vt4 dc = (floor(k/16) % 2)*$vh
  op
  let tmp = (v(vbp) - v(vbn))*1e3
  set tv = "$&tmp"
  setplot const
  let vd[k] = $tv
  let k = k + 1
end
let st = vector(31)
let k = 0
while k < 31
  let st[k] = vd[k+1] - vd[k]
  let k = k + 1
end
let step_max = vecmax(abs(st))
let span = vd[31] - vd[0]
* ---- trip-point searches ----
let vos = vector(4)
let ok = 1
let ci = 0
foreach code 0 15 16 31
  alter vt0 dc = ($code % 2)*$vh
  alter vt1 dc = (floor($code/2) % 2)*$vh
  alter vt2 dc = (floor($code/4) % 2)*$vh
  alter vt3 dc = (floor($code/8) % 2)*$vh
  alter vt4 dc = (floor($code/16) % 2)*$vh
  setplot const
  let lo = -0.048
  let hi = 0.048
  let n = 0
  while n < 10
    let mid = (lo + hi)/2
    set vmid = "$&mid"
    alter vdv dc = $vmid
    tran 10p 11.4n
    let tmp = v(q)[length(v(q))-1]
    set qm = "$&tmp"
    setplot const
    if $qm > $vh/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
* a search that ends on an end of the bracket found no trip point inside it
  if (hi < -0.0475) | (lo > 0.0475)
    echo "trim: code $code: no trip point inside +-48 mV (Q did not change)"
    let ok = 0
  end
  let vos[ci] = (lo + hi)/2*1e3
  let tmp = vos[ci]
  set tv = "$&tmp"
  echo "trim: code $code trip point $tv mV"
  let ci = ci + 1
end
if ok
  let vos0_mv = vos[0]
  let vos15_mv = vos[1]
  let vos16_mv = vos[2]
  let vos31_mv = vos[3]
  let step_max_mv = step_max
  let dac_span_mv = span
  let g = abs(vos[3] - vos[0])/62
  let centre = (vos[1] + vos[2])/2
  let cdac = (vd[15] + vd[16])/2
  let g_lo = abs(vos[0] - centre)/abs(vd[0] - cdac)
  let g_hi = abs(vos[3] - centre)/abs(vd[31] - cdac)
  let quant_avg_mv = abs(vos[3] - vos[0])/abs(span)*step_max/2
  let quant_mv = max(g_lo, g_hi)*step_max/2
  let range_p_mv = abs(vos[3] - centre)
  let range_n_mv = abs(vos[0] - centre)
  let range_mv = min(range_p_mv, range_n_mv)
  let g_ok = (g >= 0.92) & (g <= 1.0)
  print vos0_mv vos15_mv vos16_mv vos31_mv step_max_mv dac_span_mv
  print g g_lo g_hi quant_avg_mv quant_mv range_p_mv range_n_mv range_mv g_ok
else
  echo "trim: a search failed; no figure printed"
end
.endc
.end
