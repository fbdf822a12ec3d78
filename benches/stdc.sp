stdc bench: hs_stdc fed by the reference buffer, the replica and a ring cell, 20 ns reference, skew sweep at 400 and 800 MHz
.include $ROOT/netlists/hs_stdc.spice

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

xdut ref_p ref_n fb_p fb_n refclk sel vnb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd_dut 0 hs_stdc

* logic bridge inputs
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
cq6 q6 0 3f
cq7 q7 0 3f
cq8 q8 0 3f
cq9 q9 0 3f
cq10 q10 0 3f
cq11 q11 0 3f
cq12 q12 0 3f
cq13 q13 0 3f
cq14 q14 0 3f
cq15 q15 0 3f
cq16 q16 0 3f
cq17 q17 0 3f
cq18 q18 0 3f
cq19 q19 0 3f
cq20 q20 0 3f
cq21 q21 0 3f
cq22 q22 0 3f
cq23 q23 0 3f
cq24 q24 0 3f
cq25 q25 0 3f
cq26 q26 0 3f
cq27 q27 0 3f
cq28 q28 0 3f
cq29 q29 0 3f
cq30 q30 0 3f
cq31 q31 0 3f

* bias and dacs as in hs_line
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd 0 hs_bias
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd 0 hs_dac_coarse
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd 0 hs_dac_fine

* gates of the two ring cells that the bench leaves out
cring_vcn vcn 0 170f
cring_vfn vfn 0 20f
cring_vbp vbp 0 50f

* codes near lock at tt, coarse 12 for 400 MHz and 45 for 800 MHz, fine 100. the control section sets the
* coarse code before each run.
vc0 c0_src 0 0
vc1 c1_src 0 0
vc2 c2_src 0 0
vc3 c3_src 0 {vdd}
vc4 c4_src 0 0
vc5 c5_src 0 0
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k
vf0 f0_src 0 0
vf1 f1_src 0 0
vf2 f2_src 0 {vdd}
vf3 f3_src 0 0
vf4 f4_src 0 0
vf5 f5_src 0 {vdd}
vf6 f6_src 0 {vdd}
vf7 f7_src 0 0
rf0 f0_src f0 1k
rf1 f1_src f1 1k
rf2 f2_src f2 1k
rf3 f3_src f3 1k
rf4 f4_src f4 1k
rf5 f5_src f5 1k
rf6 f6_src f6 1k
rf7 f7_src f7 1k

* reference path as in hs_core, the pad edge 0.2 ns through 100 ohm as in the loop bench. it starts high and
* falls at once, so refclk resets both edge gates before the first reference edge.
vref ref_src 0 pulse({vdd} 0 0.2n 200p 200p 9.8n 20n)
rref ref_src ref_in 100
xrefbuf ref_in refclk ref_cp ref_cn vdd 0 hs_refbuf
xreplica ref_cp ref_cn vcn_rep vfn vbp_rep ref_p ref_n vdd 0 hs_delay_cell
* route from the replica to the ring's reference inputs, estimated
croute_ref_p ref_p 0 32f
croute_ref_n ref_n 0 32f
xfilter_vcn vcn vcn_rep 0 sky130_fd_pr__res_high_po_0p35 l=18
xfilter_vbp vbp vbp_rep 0 sky130_fd_pr__res_high_po_0p35 l=18
xhold_vcn vcn_rep 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhold_vbp vbp_rep 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* the divider's reference inputs and their wire
cref_divider refclk 0 10f

* line path: the last ring cell, fed by the cell before it, which two inverter stages drive from the
* skew source. only the line source moves with the skew.
vline_p line_src_p 0 pwl(0 0 1n 0)
eline_n line_src_n 0 vdd line_src_p 1
rline_p line_src_p line_in_p 100
rline_n line_src_n line_in_n 100
xdrive1pn drive1_p line_in_p 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive1pp drive1_p line_in_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive2pn drive_p drive1_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2pp drive_p drive1_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive1nn drive1_n line_in_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive1np drive1_n line_in_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive2nn drive_n drive1_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2np drive_n drive1_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcell3 drive_n drive_p vcn vfn vbp line3_p line3_n vdd 0 hs_delay_cell
xcell4 line3_p line3_n vcn vfn vbp fb_n fb_p vdd 0 hs_delay_cell
* the ring's routes between the stages, estimated
croute_line3_p line3_p 0 32f
croute_line3_n line3_n 0 32f
croute_fb_p fb_p 0 32f
croute_fb_n fb_n 0 32f
croute_mux_p mux_p 0 32f
croute_mux_n mux_n 0 32f

* the multiplexer's input pairs load both sides. the select is held as inside the window, where the
* reference pair steers the tail and the feedback pair is cut off.
xmux ref_p ref_n fb_p fb_n mux_sel mux_sel_b vcn vfn vbp mux_p mux_n vdd 0 hs_mux
vmux_sel mux_sel 0 {vdd}
vmux_sel_b mux_sel_b 0 0
* first ring cell's input pair
cmux_p mux_p 0 25f
cmux_n mux_n 0 25f

* output and divider taps on the line, two dummies on the reference, as in hs_core
xd2s_out fb_p fb_n clk_line vdd 0 hs_d2s
xd2s_div fb_p fb_n clk_div vdd 0 hs_d2s
xd2s_dummy1 ref_p ref_n dummy1 vdd 0 hs_d2s
xd2s_dummy2 ref_p ref_n dummy2 vdd 0 hs_d2s
* output buffer and divider clock inputs
cclk_line clk_line 0 4f
cclk_div clk_div 0 6f

* select window, 0.3 ns either side of the reference crossing; the control section places it
vsel sel_src 0 pulse(0 {vdd} 10.3n 50p 50p 0.55n 20n)
rsel sel_src sel 1k

* the step error on the ramps flips arbiters near their thresholds. the default trtol showed false
* reversals, and trtol 1 still moves codes by up to two against trtol 0.1 at ss. trtol 0.3 is within one
* code but takes 1.4 times as long, which the CI run can't carry yet.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(vdd_dut) v(ref_p) v(ref_n) v(fb_p) v(fb_n)

* one run a line frequency, one reference cycle a skew point. cycles -3 to 0 settle the converter and
* its bias at zero skew, and cycles -2 and 0 measure the line path against the reference path. the first
* reference edge comes 10.3 ns after the operating point.
let vsupply_level = @vsupply[dc]
let tref = 20n
* four settling cycles, because with three the first sweep points read up to two codes lower at the same
* tap skew and lay 1.1 ps further from their skews
let first = -3
let t0 = 10.3n - first*tref
* 2 ps steps within 11 ps of zero skew and 4 ps beyond. the points nearest +-10 ps and the end points lie
* 1 ps outside +-10 and +-20 ps, so that the skews measured at the taps still reach them.
let npoint = 18
let skew = (vector(npoint)*2 - 17)*1p
let skew[0] = -21p
let skew[1] = -19p
let skew[2] = -15p
let skew[npoint - 3] = 15p
let skew[npoint - 2] = 19p
let skew[npoint - 1] = 21p
let tstop = t0 + (npoint + 1)*tref
let edge = 100p
let frequencies = vector(2)
let frequencies[0] = 400
let frequencies[1] = 800
let coarse_codes = vector(2)
let coarse_codes[0] = 12
let coarse_codes[1] = 45
* line source ahead of the reference pad edge, and the reference path, at tt without mismatch
let line_guess = vector(2)
let line_guess[0] = -69p
let line_guess[1] = 36p
let ref_guess = vector(2)
let ref_guess[0] = 546p
let ref_guess[1] = 362p

echo "# frequency_mhz skew_ps time_ns code sign" > stdc_codes.txt
let f = 0
while f lt 2
  let frequency = frequencies[f]
  let tline = 1u/frequency
  let coarse = coarse_codes[f]
  let bit = 0
  while bit lt 6
    let level = vsupply_level*(floor(coarse/2^bit) - 2*floor(coarse/2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let guess = line_guess[f]
  set line_delay = $&guess
  let guess = ref_guess[f]
  set ref_delay = $&guess

  * the first stop measures the line path at the guess, the second at the sweep's centre, because the
  * multiplexer's kick on the line bias moves the line path by about 2 ps as its edge nears the reference.
  * the line path still moves by up to 3% of the skew and 0.5 ps with the cycle before, so the figures are
  * taken against the skews measured at the taps.
  let pass = 0
  while pass lt 3
    * the line sends two periods a cycle and its second rising edge sits at the skew point, so the edge
    * that the gate passes follows a falling edge half a period before it, as in the ring
    let delay = $line_delay
    let wave = vector(16*(npoint + 1 - first) + 2)
    let wave[0] = 0
    let wave[1] = 0
    let n = 2
    let k = first
    while k le npoint
      let trise = t0 + k*tref + delay
      if k gt 0
        let trise = trise + skew[k - 1]
      end
      let e = 0
      while e lt 4
        let tedge = trise - tline + e*tline/2
        let before = vsupply_level*(e - 2*floor(e/2))
        let wave[n] = tedge - edge/2
        let wave[n + 1] = before
        let wave[n + 2] = tedge + edge/2
        let wave[n + 3] = vsupply_level - before
        let n = n + 4
        let e = e + 1
      end
      let k = k + 1
    end
    alter @vline_p[pwl] = wave
    let window = vector(7)
    let window[0] = 0
    let window[1] = vsupply_level
    let window[2] = t0 + first*tref + $ref_delay - 0.3n - 25p
    let window[3] = 50p
    let window[4] = 50p
    let window[5] = 0.55n
    let window[6] = tref
    alter @vsel[pulse] = window

    if pass gt 0
      delete all
    end
    if pass lt 2
      let tcycle = t0 + (2*pass - 2)*tref
      let tcalibrate = tcycle + 5n
      stop when time > $&tcalibrate
    end
    if pass eq 0
      tran 10p $&tstop 0 1n
    else
      resume
    end
    if pass lt 2
      let dref = v(ref_p) - v(ref_n)
      let dline = v(fb_p) - v(fb_n)
      meas tran cal_ref when dref=0 rise=1 td=$&tcycle
      let tsearch = cal_ref - tline/4
      meas tran cal_line when dline=0 rise=1 td=$&tsearch
      let measured = cal_line - cal_ref
      let corrected = delay - measured
      let path = cal_ref - tcycle
      echo "calibration at $&frequency MHz: tap skew $&measured at a line delay of $&delay, reference path $&path"
      set line_delay = $&corrected
      set ref_delay = $&path
    end
    let pass = pass + 1
  end

  * tap waveforms for the skew at each point, then the retimed outputs 1.25 ns before the next rising
  * reference pad edge
  if f eq 0
    wrdata stdc_taps_400.txt v(ref_p) v(ref_n) v(fb_p) v(fb_n)
  else
    wrdata stdc_taps_800.txt v(ref_p) v(ref_n) v(fb_p) v(fb_n)
  end
  linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(vdd_dut)
  let vth = v(vdd_dut)[0]/2
  let c = 0
  while c lt npoint
    let s = skew[c]/1p
    let k = c + 1
    let tk = (t0 + k*tref)/1n
    let index = floor((t0 + (k + 1)*tref - 1.25n)/10p)
    let count = 0
    let j = 0
    while j lt 31
      let count = count + (v(q$&j)[index] gt vth)
      let j = j + 1
    end
    let sign = v(q31)[index] gt vth
    echo $&frequency $&s $&tk $&count $&sign >> stdc_codes.txt
    let c = c + 1
  end
  setplot const
  let f = f + 1
end
shell env PYTHONPATH=$ROOT python3 -m hipspan.stdc stdc_codes.txt 400:stdc_taps_400.txt 800:stdc_taps_800.txt
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu

.endc
.end
