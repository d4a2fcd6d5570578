* dacsettle: sa_core's own plates against trimdac's taps where storage ends, 250 MHz
* sa_core and trimdac as cells (no copy of either's sizes here): trimdac Xdac drives sa_core's plate
* lines VBP, VBN; a second trimdac Xref on the same code and references carries no load, so its
* VBP, VBN (vbpr, vbnr) are the static tap voltages at every instant (its own references). sa_core's inputs sit at the
* supply through the bitline load (1 kohm into 70 fF each side), as in calibration; CLK 250 MHz,
* tCH 1.2 ns, 70 ps edges, through 200 ohm. Every figure is read by sa_core's own phases: where its
* storage window ends (xsa.st falling), cycles 2 to 6 (five storage ends after the start-up one).
* Cases: codes 0, 15, 16, 31 held (CALEQ low), code 16 in the search (CALEQ high), and a toggle
* case in which the code swings 0 <-> 31 every cycle, 0.35 ns after CLK falls (calfsm's clock to
* output), so each storage follows a full-scale code change.
* The time constant of the plate's path is measured at the operating point (CLK low: sa_core holds
* its plates on their taps, phib high) with the plate's source node held at ground through 1 ohm
* (so the plate sees all of Cc, as the review's bound R x (Cc + C_plate) assumes; 1e12 ohm in the
* transients): a 1 A AC current into the plate xsa.pp, tau = 1 / (2 pi f_-3dB) of its impedance.
* Figures (all from this simulation, schematic):
*   plate_err_mv     largest |plate - its static tap| at storage end, either side, every case and
*                    cycle (row plate_tap_distance, at most 10 mV)
*   settle_diff_mv   largest |(pp - pn) - (vbpr - vbnr)| at storage end (row plate_settling, 0.2 mV)
*   r_path_ohm       the plate's DC resistance to its tap's Thevenin source (R_ref + string +
*                    trimdac's two switches + sa_core's plate switch), worst of the codes, side P
*   tau_ns           the path's time constant at the plate, worst of the codes 0, 15, 16, 31
*   st_window_ns     storage window, xsa.st high (half supply), cycle 2, code 16
*   tau_window_ratio tau_ns / st_window_ns (row plate_tap_tau, at most 0.2)
*   t_store_ns       CLK falling to the start of storage (xsa.st rising), cycle 2, code 16
*   t_code_ns        toggle case: CLK falling to VBP halfway between its old and new tap (code 31
*                    to 0), the code's own delay through trimdac's predecoder
*   code_settle_mv   toggle case: largest |VBP - vbpr|, |VBN - vbnr| 0.1 ns before phib rises
*                    through 0.2 V (before the plate switches' gates start to kick the lines), in
*                    cycles 2..6: how far each plate line is from its new tap when the plates return
*   i_refh_ua        largest mean current the VREFH source delivers into trimdac over cycles 2..6
*   i_refl_ua        largest mean current the VREFL source sinks from trimdac over cycles 2..6
*                    (string current plus the charge the plates pump into their taps, less what
*                    they draw when they return to their taps from ground)
*   i_string_ua      string current at the operating point, code 16
*   step_min_mv, step_max_mv  static steps of VBP - VBN between adjacent codes (held), from Xref
*   half_step_mv     static VBP - VBN held minus in the search, code 16 (expect about 1 segment)
* A measure that fails stops the bench with no figure printed.
.param vbmid=0.09
.param rref=20
.param tedge=70p
.param tch=1.2n
.param tcq=0.35n
Vdd vdd 0 {vdd}
* references vbmid -+ 16 mV through 20 ohm each (the reference buffers' impedance); no reservoir
Vrl rl 0 {vbmid-16m}
Rrl rl vrefl {rref}
Vrh rh 0 {vbmid+16m}
Rrh rh vrefh {rref}
* code bits: static levels (Vt0..Vt4, set by alter) on top of a common toggle pulse (Vtog, full
* swing in the toggle case, else 0), through 1 kohm; CALEQ a static level through 1 kohm
Vtog tg 0 pulse(0 0 1.75n {tedge} {tedge} {4n-tedge} 8n)
Vt4 c4 tg 0
Vt3 c3 tg 0
Vt2 c2 tg 0
Vt1 c1 tg 0
Vt0 c0 tg 0
Vce ce 0 0
Rt4 c4 t4 1k
Rt3 c3 t3 1k
Rt2 c2 t2 1k
Rt1 c1 t1 1k
Rt0 c0 t0 1k
Rce ce caleq 1k
Xdac vrefl vrefh t4 t3 t2 t1 t0 caleq vbp vbn vdd 0 trimdac
* Xref on references of its own (the same levels through 20 ohm each), so that Xdac's pumped
* charge does not move its taps and Vrl, Vrh carry Xdac's currents alone
Vrlr rlr 0 {vbmid-16m}
Rrlr rlr vreflr {rref}
Vrhr rhr 0 {vbmid+16m}
Rrhr rhr vrefhr {rref}
Xref vreflr vrefhr t4 t3 t2 t1 t0 caleq vbpr vbnr vdd 0 trimdac
* clock: 250 MHz, 1.2 ns high at half supply, 70 ps edges, through 200 ohm; falls at 1.435 ns + 4n
Vclk clks 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tch-tedge} 4n)
Rclk clks clk 200
* inputs equal at the supply through the bitline load
Rinp vdd inp 1k
Rinn vdd inn 1k
Cinp inp 0 70f
Cinn inn 0 70f
Xsa inp inn vbp vbn clk pchb q qb vdd 0 sa_core
* loads: PCHB drives two precharge blocks and the write driver (~15 fF); Q, QB the logic (~10 fF)
Cpch pchb 0 15f
Cq q 0 10f
Cqb qb 0 10f
* time-constant probe (AC only): source nodes to ground through 1e12 ohm (1 ohm for the AC run)
Rsgp xsa.sp 0 1e12
Rsgn xsa.sn 0 1e12
Iac 0 xsa.pp dc 0 ac 1
.save v(xsa.pp) v(xsa.pn) v(vbp) v(vbn) v(vbpr) v(vbnr) v(xsa.st) v(xsa.phib) v(clk) v(vdd) i(vrl) i(vrh)
.control
set num_threads=1
op
let tmp = v(vdd)
set vh = "$&tmp"
let tmp = v(vdd)/2
set hv = "$&tmp"
setplot const
let fail = 0
* ---- static transfer from the unloaded Xref: held steps, half step, string current ----
let vd = vector(32)
let k = 0
while k < 32
  alter vt0 dc = (k % 2)*$vh
  alter vt1 dc = (floor(k/2) % 2)*$vh
  alter vt2 dc = (floor(k/4) % 2)*$vh
  alter vt3 dc = (floor(k/8) % 2)*$vh
  alter vt4 dc = (floor(k/16) % 2)*$vh
  op
  let tmp = (v(vbpr) - v(vbnr))*1e3
  set tv = "$&tmp"
  let tmp = -i(vrh)*1e6
  set ti = "$&tmp"
  setplot const
  let vd[k] = $tv
  if k = 16
    let istr = $ti
  end
  let k = k + 1
end
let st = vector(31)
let k = 0
while k < 31
  let st[k] = vd[k+1] - vd[k]
  let k = k + 1
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vh
alter vce dc = $vh
op
let tmp = (v(vbpr) - v(vbnr))*1e3
set tv = "$&tmp"
setplot const
let half_step_mv = vd[16] - $tv
alter vce dc = 0
* ---- tau and R at the operating point: the source held, AC current into the plate ----
let tau_w = 0
let r_w = 0
alter rsgp = 1
foreach code 0 15 16 31
  alter vt0 dc = ($code % 2)*$vh
  alter vt1 dc = (floor($code/2) % 2)*$vh
  alter vt2 dc = (floor($code/4) % 2)*$vh
  alter vt3 dc = (floor($code/8) % 2)*$vh
  alter vt4 dc = (floor($code/16) % 2)*$vh
  ac dec 40 1e6 1e12
  let zz = vm(xsa.pp)
  let z0 = zz[0]
  set z0s = "$&z0"
  let z3 = z0/sqrt(2)
  set z3s = "$&z3"
  let f3 = -1
  meas ac f3 when vm(xsa.pp)=$z3s fall=1
  if f3 > 0
    let tmp = 1/(2*pi*f3)*1e9
  else
    let tmp = -1
  end
  set ts = "$&tmp"
  echo "dacsettle: code $code: plate path $z0s ohm, tau $ts ns"
  setplot const
  if $ts < 0
    let fail = 1
  end
  let tau_w = max(tau_w, $ts)
  let r_w = max(r_w, $z0s)
end
alter rsgp = 1e12
* ---- transients: five storage ends after the start-up one in every case ----
* case: a held code (0, 15, 16, 31), 116 = code 16 in the search (CALEQ high), 99 = toggle
let err_w = 0
let diff_w = 0
let ih_w = 0
let il_w = 0
foreach case 0 15 16 31 116 99
  set code = $case
  alter vce dc = 0
  alter @vtog[pulse] = [ 0 0 1.75n 70p 70p 3.93n 8n ]
  if $case = 116
    set code = 16
    alter vce dc = $vh
  end
  if $case = 99
    set code = 0
    alter @vtog[pulse] = [ 0 $vh 1.75n 70p 70p 3.93n 8n ]
  end
  alter vt0 dc = ($code % 2)*$vh
  alter vt1 dc = (floor($code/2) % 2)*$vh
  alter vt2 dc = (floor($code/4) % 2)*$vh
  alter vt3 dc = (floor($code/8) % 2)*$vh
  alter vt4 dc = (floor($code/16) % 2)*$vh
  tran 20p 25.6n
  let bad = 0
  let e1 = 0
  let e2 = 0
  let t2 = 0
  let t6 = 0
  let n = 2
  while n <= 6
    set nn = "$&n"
    let tse = -1
    meas tran tse when v(xsa.st)=$hv fall=$nn
    if tse > 0
      meas tran vpe find v(xsa.pp) at=tse
      meas tran vne find v(xsa.pn) at=tse
      meas tran vpr find v(vbpr) at=tse
      meas tran vnr find v(vbnr) at=tse
      let e1 = max(e1, max(abs(vpe - vpr), abs(vne - vnr))*1e3)
      let e2 = max(e2, abs((vpe - vne) - (vpr - vnr))*1e3)
      if n = 2
        let t2 = tse
      end
      if n = 6
        let t6 = tse
      end
    else
      let bad = 1
    end
    let n = n + 1
  end
  let e3 = 0
  let e4 = 0
  if bad = 0
    meas tran ih avg i(vrh) from=t2 to=t6
    meas tran il avg i(vrl) from=t2 to=t6
    let e3 = -ih*1e6
    let e4 = il*1e6
  end
  let e5 = 0
  let e6 = 0
  if $case = 16
    let tsr = -1
    let tcf = -1
    let tsf = -1
    meas tran tsr when v(xsa.st)=$hv rise=2
    meas tran tcf when v(clk)=$hv fall=2
    meas tran tsf when v(xsa.st)=$hv fall=2
    if (tsr < 0) | (tcf < 0) | (tsf < tsr)
      let bad = 1
    end
    let e5 = (tsr - tcf)*1e9
    let e6 = (tsf - tsr)*1e9
  end
  let e7 = 0
  let e8 = 0
  if $case = 99
    let n = 2
    while n <= 6
      set nn = "$&n"
      let tpb = -1
      meas tran tpb when v(xsa.phib)=0.2 rise=$nn
      if tpb > 0
        let tpb = tpb - 0.1n
        meas tran vpl find v(vbp) at=tpb
        meas tran vnl find v(vbn) at=tpb
        meas tran vplr find v(vbpr) at=tpb
        meas tran vnlr find v(vbnr) at=tpb
        let e8 = max(e8, max(abs(vpl - vplr), abs(vnl - vnlr))*1e3)
      else
        let bad = 1
      end
      let n = n + 1
    end
* code 31 from the 1st CLK fall to the 2nd; 31 -> 0 at the 2nd fall (5.435 ns) + 0.35 ns
    meas tran vhi find v(vbpr) at=5.3n
    meas tran vlo find v(vbpr) at=9.3n
    let tcf2 = -1
    let tvm = -1
    meas tran tcf2 when v(clk)=$hv fall=2
    let vmid = (vhi + vlo)/2
    set vms = "$&vmid"
    meas tran tvm when v(vbp)=$vms fall=1 td=5.6n
    if (tcf2 < 0) | (tvm < 0)
      let bad = 1
    end
    let e7 = (tvm - tcf2)*1e9
  end
  set s0 = "$&bad"
  set s1 = "$&e1"
  set s2 = "$&e2"
  set s3 = "$&e3"
  set s4 = "$&e4"
  set s5 = "$&e5"
  set s6 = "$&e6"
  set s7 = "$&e7"
  set s8 = "$&e8"
  echo "dacsettle: case $case: plate error $s1 mV, differential $s2 mV; references $s3 uA in, $s4 uA out"
  setplot const
  if $s0
    let fail = 1
  end
  let err_w = max(err_w, $s1)
  let diff_w = max(diff_w, $s2)
  let ih_w = max(ih_w, $s3)
  let il_w = max(il_w, $s4)
  if $case = 16
    let t_store_ns = $s5
    let st_window_ns = $s6
  end
  if $case = 99
    let t_code_ns = $s7
    let code_settle_mv = $s8
  end
end
alter @vtog[pulse] = [ 0 0 1.75n 70p 70p 3.93n 8n ]
if fail
  echo "dacsettle: a measure failed (no storage end, or no -3 dB point): no figure printed"
else
  let plate_err_mv = err_w
  let settle_diff_mv = diff_w
  let r_path_ohm = r_w
  let tau_ns = tau_w
  let tau_window_ratio = tau_ns/st_window_ns
  let i_refh_ua = ih_w
  let i_refl_ua = il_w
  let i_string_ua = istr
  let step_min_mv = vecmin(st)
  let step_max_mv = vecmax(st)
  print plate_err_mv settle_diff_mv r_path_ohm tau_ns st_window_ns tau_window_ratio t_store_ns
  print t_code_ns code_settle_mv i_refh_ua i_refl_ua i_string_ua step_min_mv step_max_mv half_step_mv
end
.endc
.end
