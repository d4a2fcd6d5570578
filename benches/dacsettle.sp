* dacsettle: trimdac static transfer, and settling of both plates on their taps at 250 MHz
* trimdac with one stand-in of the sense amplifier's plate load per side: a 5x5 um MIM Cc whose
* bottom plate is switched by kit NMOS (w=1, the plate switch) to its tap from storage start to the
* next CLK fall and to ground otherwise. Its top plate is an input device's source, as in sa_core:
* a kit nfet 4/0.5 (sa_core's input device) with its gate at VDD (bitlines precharged) is reset to ground before storage,
* then charges Cc towards VDD - Vth (~0.9 V a cycle pumped into the tap) until storage ends, when
* its drain is cut (pfet) and the source freezes. What the plate holds at that instant is its Vb.
* Timing of one cycle (T = 4 ns, CLK high 0..1.2 ns, falls at 1.2 ns; all edges 60 ps):
*   phg  plate to ground      1.25 .. 1.75 ns
*   phr  source reset         1.45 .. 1.75 ns
*   phs  plate to tap         1.80 .. 5.20 ns (next CLK fall)
*   phd  storage (drain on)   1.80 .. 2.30 ns; storage ends at 2.30 ns (0.5 ns window)
* Cycle 0 is the time-constant probe: no storage, the reset holds the top plate at ground while the
* plate steps from ground onto its tap, so the plate rises with tau = R_tap x (Cc + C_plate).
* Cycles 1..4 run as in operation; figures are taken at the end of the 4th storage window.
* Figures (all from this simulation; worst of the codes run in the transient: 16 and 31):
*   i_string_ua      string current at the operating point (VREFH source), uA
*   vdiff_code0_mv, vdiff_code31_mv, step_min_mv, step_max_mv, dnl_max_lsb
*                    static sweep of all 32 codes (one operating point each, plates off their taps;
*                    DNL against the end-point step)
*   tau_ns           plate settling time constant, cycle 0: (t80 - t30)/ln(0.7/0.2) on plate P,
*                    crossings taken after 1.7 ns (the plate floats before the first phase)
*   settle_err_mv    worst plate: plate voltage at the end of storage minus its tap's static value
*   settle_diff_mv   the same for the differential (plate P - plate N against VBP - VBN static)
*   ip_ref_ua        mean current the VREFH source delivers into the DAC over cycle 4
*   in_ref_ua        mean current the VREFL source sinks from the DAC over cycle 4
*                    (the string current plus the charge the plates pump into the taps)
.param rref=20
.param tedge=60p
Vdd vdd 0 {vdd}
* references through 20 ohm each (source impedance of the reference buffers); no reservoir
Vrl rl 0 0.1045
Rrl rl vrefl {rref}
Vrh rh 0 0.1355
Rrh rh vrefh {rref}
* code bits from bench sources through 1 kohm (static levels, set by alter)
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
*
* phases: sources through 200 ohm into two kit inverters each (equal delay on every phase)
Vps ps0 0 pulse(0 {vdd} 1.77n {tedge} {tedge} 3.34n 4n)
Vpg pg0 0 pulse(0 {vdd} 1.22n {tedge} {tedge} 0.44n 4n)
* reset and drain cut: cycle 0 differs (probe), then cycle 1 repeats (r=4n)
Vpr pr0 0 pwl(0 0 1.42n 0 1.48n {vdd} 2.97n {vdd} 3.03n 0 4n 0 5.42n 0 5.48n {vdd} 5.72n {vdd}
+ 5.78n 0 8n 0) r=4n
Vpd pd0 0 pwl(0 {vdd} 4n {vdd} 5.77n {vdd} 5.83n 0 6.27n 0 6.33n {vdd} 8n {vdd}) r=4n
Rps ps0 ps1 200
Rpg pg0 pg1 200
Rpr pr0 pr1 200
Rpd pd0 pd1 200
* inverters: pfet 2/0.15, nfet 1/0.15 (edges ~40 ps into the switch gates)
XMa1 ps2 ps1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 ps2 ps1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 phs ps2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 phs ps2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 pg2 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 pg2 pg1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 phg pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 phg pg2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1 pr2 pr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 pr2 pr1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3 phr pr2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4 phr pr2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1 pd2 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 pd2 pd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 phdb pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 phdb pd2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* side P. Input-device stand-in 4/0.5 as in sa_core (gate at VDD), drain cut by a pfet 4/0.15 (on-resistance
* well under the device's own), source reset by an nfet 2/0.15 (grounds Cc within the 0.3 ns reset).
XMdp dip phdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip dip vdd srcp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrp srcp phr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc 5x5 um MIM and Cs 2x2 um MIM as in sa_core; source wiring 5 fF, plate wiring 10 fF (estimates)
XCp srcp botp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCsp srcp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Csp srcp 0 5f
Cwp botp 0 10f
* plate switches w=1 (the sense amplifier's own pair): to the tap, and to ground
XMsp botp phs vbp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp botp phg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* side N: the same
XMdn din phdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin din vdd srcn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn srcn phr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCn srcn botn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCsn srcn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Csn srcn 0 5f
Cwn botn 0 10f
XMsn botn phs vbn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn botn phg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
.save v(vbp) v(vbn) v(botp) v(botn) v(phs) v(phdb) v(srcp) v(vdd) i(vrl) i(vrh)
.control
set num_threads=1
* each analysis makes a new current plot: results are carried in variables ($&) to plot const
* ---- static sweep of the 32 codes (plates off their taps, no DC load) ----
op
let tmp = v(vdd)
set vh = "$&tmp"
let tmp = -i(vrh)*1e6
set istr = "$&tmp"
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
let lsb = (vd[31] - vd[0])/31
let i_string_ua = $istr
let vdiff_code0_mv = vd[0]
let vdiff_code31_mv = vd[31]
let step_min_mv = vecmin(st)
let step_max_mv = vecmax(st)
let dnl_max_lsb = vecmax(abs(st/lsb - 1))
print i_string_ua vdiff_code0_mv vdiff_code31_mv step_min_mv step_max_mv dnl_max_lsb
* ---- transients at a mid code and an end code: static taps, then 5 cycles ----
let err_w = 0
let diff_w = 0
let tau_w = 0
let ip_w = 0
let in_w = 0
foreach code 16 31
  alter vt0 dc = ($code % 2)*$vh
  alter vt1 dc = (floor($code/2) % 2)*$vh
  alter vt2 dc = (floor($code/4) % 2)*$vh
  alter vt3 dc = (floor($code/8) % 2)*$vh
  alter vt4 dc = (floor($code/16) % 2)*$vh
  op
  let tmp = v(vbp)
  set vbp0 = "$&tmp"
  let tmp = v(vbn)
  set vbn0 = "$&tmp"
  tran 5p 18.6n
  meas tran tend when v(phdb)={$vh/2} rise=4
  meas tran vpe find v(botp) at=tend
  meas tran vne find v(botn) at=tend
  meas tran t30 when v(botp)={0.3*$vbp0} td=1.7n rise=1
  meas tran t80 when v(botp)={0.8*$vbp0} td=1.7n rise=1
  meas tran ih avg i(vrh) from={tend-4n} to=tend
  meas tran il avg i(vrl) from={tend-4n} to=tend
  let e1 = max(abs(vpe - $vbp0), abs(vne - $vbn0))*1e3
  let e2 = abs((vpe - vne) - ($vbp0 - $vbn0))*1e3
  let e3 = (t80 - t30)/ln(0.7/0.2)*1e9
  let e4 = -ih*1e6
  let e5 = il*1e6
  set s1 = "$&e1"
  set s2 = "$&e2"
  set s3 = "$&e3"
  set s4 = "$&e4"
  set s5 = "$&e5"
  echo "code $code: taps $vbp0 $vbn0 V; plate error $s1 mV, differential $s2 mV, tau $s3 ns"
  setplot const
  let err_w = max(err_w, $s1)
  let diff_w = max(diff_w, $s2)
  let tau_w = max(tau_w, $s3)
  let ip_w = max(ip_w, $s4)
  let in_w = max(in_w, $s5)
end
let settle_err_mv = err_w
let settle_diff_mv = diff_w
let tau_ns = tau_w
let ip_ref_ua = ip_w
let in_ref_ua = in_w
print settle_err_mv settle_diff_mv tau_ns ip_ref_ua in_ref_ua
.endc
.end
