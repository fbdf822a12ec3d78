hipspan injection: share of an injected skew that the ring keeps, code held

.param c5b=1 c4b=1 c3b=1 c2b=0 c1b=1 c0b=0 n3b=1 high=10n
.param r1=1u r2=1.1u r3=1.2u r4=1.3u r5=1.4u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* reference through the buffer and replica with its bias filter, as in the core
* a first pulse gives the reference path's delay, then one pulse a select window
vrs ref_src 0 pwl(0 0 0.4n 0 0.6n {vdd} 3n {vdd} 3.2n 0
+ {r1-0.1n} 0 {r1+0.1n} {vdd} {r1+high-0.1n} {vdd} {r1+high+0.1n} 0
+ {r2-0.1n} 0 {r2+0.1n} {vdd} {r2+high-0.1n} {vdd} {r2+high+0.1n} 0
+ {r3-0.1n} 0 {r3+0.1n} {vdd} {r3+high-0.1n} {vdd} {r3+high+0.1n} 0
+ {r4-0.1n} 0 {r4+0.1n} {vdd} {r4+high-0.1n} {vdd} {r4+high+0.1n} 0
+ {r5-0.1n} 0 {r5+0.1n} {vdd} {r5+high-0.1n} {vdd} {r5+high+0.1n} 0)
rrs ref_src ref_in 100
xrefbuf ref_in refclk ref_cp ref_cn vdd 0 hs_refbuf
xreplica ref_cp ref_cn vcn_rep vfn vbp_rep ref_p ref_n vdd 0 hs_delay_cell
* route from the replica to the ring's reference inputs, estimated
croute_ref_p ref_p 0 32f
croute_ref_n ref_n 0 32f
xfilter_vcn vcn vcn_rep 0 sky130_fd_pr__res_high_po_0p35 l=18
xfilter_vbp vbp vbp_rep 0 sky130_fd_pr__res_high_po_0p35 l=18
xhold_vcn vcn_rep 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhold_vbp vbp_rep 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* codes from the logic through 1k
vc0 src_c0 0 {c0b*vdd}
vc1 src_c1 0 {c1b*vdd}
vc2 src_c2 0 {c2b*vdd}
vc3 src_c3 0 {c3b*vdd}
vc4 src_c4 0 {c4b*vdd}
vc5 src_c5 0 {c5b*vdd}
rc0 src_c0 c0 1k
rc1 src_c1 c1 1k
rc2 src_c2 c2 1k
rc3 src_c3 c3 1k
rc4 src_c4 c4 1k
rc5 src_c5 c5 1k
vf7 src_f7 0 {vdd}
rf7 src_f7 f7 1k
rf0 f0 0 1k
rf1 f1 0 1k
rf2 f2 0 1k
rf3 f3 0 1k
rf4 f4 0 1k
rf5 f5 0 1k
rf6 f6 0 1k
vn0 src_n0 0 {vdd}
vn1 src_n1 0 {vdd}
vn2 src_n2 0 {vdd}
vn3 src_n3 0 {n3b*vdd}
rn0 src_n0 n0 1k
rn1 src_n1 n1 1k
rn2 src_n2 n2 1k
rn3 src_n3 n3 1k

* injection enabled once the ring has run free long enough to give its period
ven src_en 0 pwl(0 0 12n 0 12.1n {vdd})
ren src_en inj_en 1k

.include $ROOT/netlists/hs_line.spice
xline ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd 0 hs_line
* route from the ring's outputs to the output and divider taps and the converter, estimated: the
* reference route less the ring's drawn return route (17 fF), so that both converter inputs carry one load
croute_fb_p fb_p 0 15f
croute_fb_n fb_n 0 15f

* the core's taps: output, divider, converter, and the reference side's dummies and converter tap
xd2s_out fb_p fb_n clk_line vdd 0 hs_d2s
xoutbuf clk_line clk_out vdd 0 hs_outbuf
cload clk_out 0 250f
xd2s_div fb_p fb_n clk_div vdd 0 hs_d2s
xdivider clk_div n0 n1 n2 n3 inj_en refclk sel sel_b valid early late cnt0 cnt1 cnt2 cnt3 wrap0 wrap1 div vdd 0
+ hs_divider
xtap_line fb_p fb_n tap_line vdd 0 hs_d2s
xtap_ref ref_p ref_n tap_ref vdd 0 hs_d2s
xdummy1 ref_p ref_n dummy1 vdd 0 hs_d2s
xdummy2 ref_p ref_n dummy2 vdd 0 hs_d2s

* est load of the converter's gates and flops on refclk, and the logic's flag inputs
crefclk refclk 0 100f
cvalid valid 0 5f
cearly early 0 5f
clate late 0 5f
cdiv div 0 5f

* the operating point failed every stepping method without a shunt at ff, and with the loop bench's 10 Gohm
* at every node in ss sample 2. with the shunt and a differential kick on the ring it converged at once in
* all six samples; the node that floats is not found yet
.options method=trap rshunt=1e10
.ic v(xline.xring.line2_p)=1.6 v(xline.xring.line2_n)=1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set errors = 0

* the band near 800 and 400 MHz at each corner, told apart by the supply
* vectors belong to the plot that made them, so what crosses runs is kept in variables
op
let supply = v(vdd)
set code800 = 43
set code400 = 10
if supply > 1.85
  set code800 = 39
  set code400 = 6
end
if supply < 1.75
  set code800 = 34
  set code400 = 5
end

* injected skews aimed at, ps; from the second on each misses by the share of the one before
set offset1 = 40
set offset2 = -40
set offset3 = 0
set offset4 = 20
set offset5 = -20

foreach freq 800 400
  if $freq = 800
    let code = $code800
    alterparam n3b=1
    set ratio = 16
  else
    let code = $code400
    alterparam n3b=0
    set ratio = 8
  end
  let b5 = floor(code / 32)
  let b4 = floor((code - 32 * b5) / 16)
  let b3 = floor((code - 32 * b5 - 16 * b4) / 8)
  let b2 = floor((code - 32 * b5 - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((code - 32 * b5 - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 32 * b5 - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alterparam c5b = $&b5
  alterparam c4b = $&b4
  alterparam c3b = $&b3
  alterparam c2b = $&b2
  alterparam c1b = $&b1
  alterparam c0b = $&b0
  set code = "$&code"
  echo "coarse_code_$freq = $code"

  * free run with the reference held low: period, path delay and the first replaced edge. at N = 8 near
  * 350 MHz a window comes every 23 ns, so the run holds one after 12 ns whatever the divider's first state
  alterparam r1=1u
  alterparam r2=1.1u
  alterparam r3=1.2u
  alterparam r4=1.3u
  alterparam r5=1.4u
  reset
  tran 20p 48n
  let tsrc = -1
  let tmux = -1
  let t1 = -1
  let t3 = -1
  let topen = -1
  let trep = -1
  meas tran tsrc when v(ref_in)=v(mid) rise=1 > /dev/null
  meas tran tmux when v(ref_p)=v(ref_n) rise=1 > /dev/null
  meas tran t1 when v(fb_p)=v(fb_n) rise=1 td=5n > /dev/null
  meas tran t3 when v(fb_p)=v(fb_n) rise=3 td=5n > /dev/null
  meas tran topen when v(sel)=v(mid) rise=1 td=12n > /dev/null
  meas tran trep when v(fb_p)=v(fb_n) rise=1 td=topen > /dev/null
  if (tsrc < 0) | (tmux < 0) | (t1 < 0) | (t3 < 0) | (topen < 0) | (trep < 0)
    echo "injection: no free-running ring or no window at $freq MHz"
    let bad = $errors + 1
    set errors = "$&bad"
    continue
  end
  let rough = (t3 - t1) / 2
  let cycles = floor((trep - t1) / rough + 0.5)
  let period = (trep - t1) / cycles
  let mhz = 1e-6 / period
  set mhz = "$&mhz"
  echo "ring_mhz_$freq = $mhz"

  set period = "$&period"
  set trep = "$&trep"
  set tmux = "$&tmux"

  * one injection on the ring's own edge gives the skew that the ring keeps at none injected
  * the later injections are placed with it, so that their skews fall on both sides of zero
  let e1 = trep - tmux + 0.5n
  let stop = trep + ($ratio - 1.5) * period
  alterparam r1 = $&e1
  reset
  tran 20p $&stop
  let tin = -1
  let tafter = -1
  meas tran tin when v(ref_p)=v(ref_n) rise=2 > /dev/null
  let late = tin + 4.5 * $period
  meas tran tafter when v(fb_p)=v(fb_n) rise=1 td=late > /dev/null
  if (tin < 0) | (tafter < 0)
    echo "injection: no ring edge after the first injection at $freq MHz"
    let bad = $errors + 1
    set errors = "$&bad"
    continue
  end
  let whole = floor((tafter - tin) / $period + 0.5)
  let kept = tafter - whole * $period - tin
  set kept = "$&kept"

  * one reference edge a window, each placed from the free-running period
  let spacing = $ratio * $period
  let e1 = $trep - ($offset1) * 1e-12 - $tmux + 0.5n
  let e2 = e1 + spacing - ($offset2) * 1e-12 + $kept
  let e3 = e2 + spacing - ($offset3) * 1e-12 + $kept
  let e4 = e3 + spacing - ($offset4) * 1e-12 + $kept
  let e5 = e4 + spacing - ($offset5) * 1e-12 + $kept
  let stop = e5 + $tmux - 0.5n + spacing - 1.2n
  alterparam r1 = $&e1
  alterparam r2 = $&e2
  alterparam r3 = $&e3
  alterparam r4 = $&e4
  alterparam r5 = $&e5
  reset
  tran 20p $&stop
  wrdata injection_$freq v(fb_p) v(fb_n) v(ref_p) v(ref_n) v(sel) v(mid)
end

echo "injection_errors = $errors"
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
