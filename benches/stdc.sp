stdc bench: hs_stdc over a skew sweep at 400 and 800 MHz
.include $ROOT/netlists/hs_stdc.spice

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

xdut ref_p ref_n line_p line_n refclk sel vnb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd_dut 0 hs_stdc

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

* the reference period is 7.5 ns in place of 20 ns. the converter decides within 2 ns of the edge and
* is reset within 2 ns of the falling edge, and the retimed outputs are read just before the next
* rising edge where the logic samples them. the line still runs without a break at 400 and 800 MHz.

* refclk through two inverters, rising 0.25 ns ahead of the ref_p crossing like the reference buffer.
* it starts high and falls at once, so both gates are reset before the first reference edge.
vrefclk refclk_src 0 pulse({vdd} 0 0.2n 50p 50p 3.75n 7.5n)
rrefclk refclk_src refclk_in 1k
xrc1n refclk_b refclk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc1p refclk_b refclk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2n refclk refclk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2p refclk refclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, line swing from vdd down to vdd - 0.9 V, 80 ps edges, crossing at 26.8 ns + k 7.5 ns
vref_p ref_p_src vdd pulse(-0.9 0 4.26n 80p 80p 3.67n 7.5n)
vref_n ref_n_src vdd pulse(0 -0.9 4.26n 80p 80p 3.67n 7.5n)
rref_p ref_p_src ref_p 1k
rref_n ref_n_src ref_n 1k

* line, same swing, its pwl is written in the control section
vline_p line_p_src vdd pwl(0 -0.9 1n -0.9)
vlow line_low vdd -0.9
eline_n line_n_src line_low line_p_src vdd -1
rline_p line_p_src line_p 1k
rline_n line_n_src line_n 1k

* select window, 0.3 ns either side of the reference crossing
vsel sel_src 0 pulse(0 {vdd} 3.975n 50p 50p 0.55n 7.5n)
rsel sel_src sel 1k

* slew bias, 10 uA into the 2/1 diode
ibias vdd vnb 10u
xdiode vnb vnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the default trtol lets the step error reach a few ps on the ramps, enough to flip arbiters near
* their thresholds and show false reversals
.option trtol=1

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) i(vdut) v(vdd_dut) v(refclk) v(sel) v(xdut.ramp_ref) v(xdut.ramp_line) v(xdut.edge_ref) v(xdut.edge_line) v(xdut.tap_ref) v(xdut.tap_line)

* one reference cycle a skew point, cycles -3 to 0 settle the converter, cycle 22 the line at 800 MHz
let t0 = 26.8n
let tref = 7.5n
let npoint = 21
let ncycle = 2*(npoint + 1)
let skew = (vector(npoint)*2 - 20)*1p

* line crossings: cycle k puts the line edges at t0 + k tref + skew + m tline
let nedge = (npoint + 4)*3 + (npoint + 1)*6
let wave = vector(8*nedge + 2)
let wave[0] = 0
let wave[1] = -0.9
let n = 2
* the shaper bias settles over several cycles after the first ramp, and a code read before then
* can fall by one between neighbouring skews
let k = -3
while k lt ncycle
  let tline = 2.5n
  let nline = 3
  if k gt npoint
    let tline = 1.25n
    let nline = 6
  end
  let point = k - 1
  if k gt npoint
    let point = k - npoint - 2
  end
  if point lt 0
    let point = 0
  end
  let shift = skew[point]
  let m = -floor((nline - 1)/2)
  while m lt nline - floor((nline - 1)/2)
    let trise = t0 + k*tref + shift + m*tline
    let tfall = trise + tline/2
    let wave[n] = trise - 40p
    let wave[n + 1] = -0.9
    let wave[n + 2] = trise + 40p
    let wave[n + 3] = 0
    let wave[n + 4] = tfall - 40p
    let wave[n + 5] = 0
    let wave[n + 6] = tfall + 40p
    let wave[n + 7] = -0.9
    let n = n + 8
    let m = m + 1
  end
  let k = k + 1
end
alter @vline_p[pwl] = wave


tran 10p 357n 0 200p
linearize

* read the retimed outputs 1 ns before the next rising refclk edge
let vth = v(vdd_dut)[0]/2
let code = vector(2*npoint)
let sign = vector(2*npoint)
let c = 0
while c lt 2*npoint
  let k = c + 1
  if c ge npoint
    let k = c + 2
  end
  let index = floor((t0 + k*tref + 6.25n)/10p)
  let count = 0
  let j = 0
  while j lt 31
    let count = count + (v(q$&j)[index] gt vth)
    let j = j + 1
  end
  let code[c] = count
  let sign[c] = v(q31)[index] gt vth
  let c = c + 1
end

* figures, once for 400 MHz and once for 800 MHz
echo "# skew_ps code_400 code_800 sign_400 sign_800" > stdc_codes.txt
let c = 0
while c lt npoint
  let s = skew[c]/1p
  let c400 = code[c]
  let c800 = code[c + npoint]
  let s400 = sign[c]
  let s800 = sign[c + npoint]
  echo $&s $&c400 $&c800 $&s400 $&s800 >> stdc_codes.txt
  let c = c + 1
end
let f = 0
while f lt 2
  let base = f*npoint
  let gain = (code[base + npoint - 1] - code[base])/40
  let reversals = 0
  let errors = 0
  let threshold = -21
  let c = 0
  while c lt npoint
    let s = skew[c]/1p
    if c gt 0
      if code[base + c] lt code[base + c - 1]
        let reversals = reversals + 1
      end
      if sign[base + c] gt sign[base + c - 1]
        let threshold = s - 1
      end
    end
    if abs(s) ge 10
      if sign[base + c] ne (s gt 0)
        let errors = errors + 1
      end
    end
    let c = c + 1
  end
  if sign[base] gt 0.5
    let threshold = -21
  end
  if sign[base + npoint - 1] lt 0.5
    let threshold = 21
  end
  if f eq 0
    echo line at 400 MHz
  else
    echo line at 800 MHz
  end
  echo "gain_code_per_ps = $&gain"
  echo "reversals = $&reversals"
  echo "sign_errors = $&errors"
  echo "sign_threshold_ps = $&threshold"
  let f = f + 1
end

* supply power of the converter over the 800 MHz part
let first = floor((t0 + (npoint + 2)*tref)/10p)
let last = floor((t0 + (2*npoint + 1)*tref)/10p)
let current = -mean(i(vdut)[first,last - 1])
let power = current*v(vdd_dut)[0]*1000
echo converter supply power at 800 MHz and a 7.5 ns reference, two taps: $&power mW
.endc
.end
