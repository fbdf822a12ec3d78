stdc bench: hs_stdc at the 20 ns reference with vnb from hs_bias, skew sweep at 400 and 800 MHz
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

* bias and dacs as in hs_line
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd 0 hs_bias
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd 0 hs_dac_coarse
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd 0 hs_dac_fine

* gates of the mux, four cells and the replica on the line biases
cring_vcn vcn 0 500f
cring_vfn vfn 0 60f
cring_vbp vbp 0 150f

* codes near lock at tt, coarse 8 for 400 MHz and 54 for 800 MHz, fine 100. vnb has no dc path to the
* codes. they change after the last 400 MHz point has been retimed.
vc0 c0_src 0 0
vc1 c1_src 0 pwl(0 0 505n 0 505.1n {vdd})
vc2 c2_src 0 pwl(0 0 505n 0 505.1n {vdd})
vc3 c3_src 0 pwl(0 {vdd} 505n {vdd} 505.1n 0)
vc4 c4_src 0 pwl(0 0 505n 0 505.1n {vdd})
vc5 c5_src 0 pwl(0 0 505n 0 505.1n {vdd})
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

* refclk through two inverters, rising 0.25 ns ahead of the ref_p crossing like the reference buffer.
* it starts high and falls at once, so both gates are reset before the first reference edge.
vrefclk refclk_src 0 pulse({vdd} 0 0.2n 50p 50p 9.75n 20n)
rrefclk refclk_src refclk_in 1k
xrc1n refclk_b refclk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc1p refclk_b refclk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2n refclk refclk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2p refclk refclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, line swing from vdd down to vdd - 0.9 V, 80 ps edges, crossing at 10.3 ns + k 20 ns
vref_p ref_p_src vdd pulse(-0.9 0 10.26n 80p 80p 9.92n 20n)
vref_n ref_n_src vdd pulse(0 -0.9 10.26n 80p 80p 9.92n 20n)
rref_p ref_p_src ref_p 1k
rref_n ref_n_src ref_n 1k

* line, same swing, its pwl is written in the control section
vline_p line_p_src vdd pwl(0 -0.9 1n -0.9)
vlow line_low vdd -0.9
eline_n line_n_src line_low line_p_src vdd -1
rline_p line_p_src line_p 1k
rline_n line_n_src line_n 1k

* select window, 0.3 ns either side of the reference crossing
vsel sel_src 0 pulse(0 {vdd} 9.975n 50p 50p 0.55n 20n)
rsel sel_src sel 1k

* the step error on the ramps flips arbiters near their thresholds. the default trtol showed false
* reversals, and trtol 1 still moves codes by up to two against trtol 0.1 at ss. trtol 0.3 is within one
* code but takes 1.4 times as long, which the CI run can't carry yet.
.option trtol=1

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(vdd_dut)

* one reference cycle a skew point, cycles -3 to 0 settle the converter and its bias, cycle 22 the
* line at 800 MHz
let t0 = 70.3n
let tref = 20n
let npoint = 21
let ncycle = 2*(npoint + 1)
let skew = (vector(npoint)*2 - 20)*1p

* the line sends one period a cycle, its rising edge at the skew point. a burst of up to 20 periods
* before that edge moved the line tap's delay by under 0.01 ps, and the quiet line lets the step grow.
let wave = vector(8*(ncycle + 3) + 2)
let wave[0] = 0
let wave[1] = -0.9
let n = 2
let k = -3
while k lt ncycle
  let tline = 2.5n
  if k gt npoint
    let tline = 1.25n
  end
  let point = k - 1
  if k gt npoint
    let point = k - npoint - 2
  end
  if point lt 0
    let point = 0
  end
  let trise = t0 + k*tref + skew[point]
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
  let k = k + 1
end
alter @vline_p[pwl] = wave

let tstop = t0 + ncycle*tref
tran 10p $&tstop 0 1n
linearize

* retimed outputs 1.25 ns before the next rising refclk edge
let vth = v(vdd_dut)[0]/2
echo "# skew_ps code_400 code_800 sign_400 sign_800" > stdc_codes.txt
let c = 0
while c lt npoint
  let s = skew[c]/1p
  let f = 0
  while f lt 2
    let k = c + 1 + f*(npoint + 1)
    let index = floor((t0 + (k + 1)*tref - 1.25n)/10p)
    let count = 0
    let j = 0
    while j lt 31
      let count = count + (v(q$&j)[index] gt vth)
      let j = j + 1
    end
    if f eq 0
      let code400 = count
      let sign400 = v(q31)[index] gt vth
    else
      let code800 = count
      let sign800 = v(q31)[index] gt vth
    end
    let f = f + 1
  end
  echo $&s $&code400 $&code800 $&sign400 $&sign800 >> stdc_codes.txt
  let c = c + 1
end
shell env PYTHONPATH=$ROOT python3 -m hipspan.stdc stdc_codes.txt
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu

.endc
.end
