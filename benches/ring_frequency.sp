hipspan ring: free-running frequency at the lowest and highest code

vdd vdd 0 {vdd}

* the bench bias's code switches through 1k, as from the dacs' input inverters, first at the lowest code
* (coarse 0, fine 0)
vdac_on src_dac_on 0 {vdd}
vdac_off src_dac_off 0 0
rdac_on src_dac_on dac_on 1k
rdac_off src_dac_off dac_off 1k

* select held on the feedback pair
vsel src_sel 0 0
vsel_b src_sel_b 0 {vdd}
rsel src_sel sel 1k
rsel_b src_sel_b sel_b 1k

* reference held by a replica cell, as the reference buffer drives it
vref src_ref 0 {vdd}
vref_b src_ref_b 0 0
rref src_ref ref_in 1k
rref_b src_ref_b ref_in_b 1k
xref ref_in ref_in_b vcn vfn vbp ref_p ref_n vdd 0 hs_delay_cell

* bias made in the bench from kit devices, at the sizes of hs_bias and both dacs, so that the ring's
* tails carry the lowest and highest code's currents of the corner
.include $ROOT/benches/bench_bias.spice

xring ref_p ref_n sel sel_b vcn vfn vbp fb_p fb_n vdd 0 hs_ring

* taps: the input stages of the output, divider and converter hs_d2s up to their first inverter. The
* three are alike on the same inputs, so each device stands for all three at m = 3
xtap_pair_p tap_left fb_p tap_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
xtap_pair_n tap_right fb_n tap_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
xtap_tail tap_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=3 m=3
xtap_load_l tap_left tap_left vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=3 m=3
xtap_load_r tap_right tap_left vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=3 m=3
xtap_buf1n tap_mid tap_right 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
xtap_buf1p tap_mid tap_right vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
* est wire, 1f in each tap
ctap_right tap_right 0 3f

* a differential kick on one stage brings the ring to full swing at once
.ic v(xring.line2_p)=1.6 v(xring.line2_n)=1.0

.control
set num_threads=1
option noinit
* the ring's balanced operating point defeats plain newton, so go straight to gmin stepping
option noopiter
let vs = @vdd[dc]
let figure = vector(2)
let cycles = vector(2)
let frequency = 0
let count = 0
let run = 0
while run lt 2
  let level = vs*(1 - run)
  alter vdac_on dc = level
  alter vdac_off dc = vs - level

  * read after 10 ns, over at least seven cycles at the lowest code and fifteen at the highest,
  * with about 50 steps a cycle or more at either end of the range
  let tstop = 40n - 16n*run
  tran 10p $&tstop 0 15p

  * period of fb_p - fb_n from interpolated rising crossings after 10 ns
  let dv = v(fb_p) - v(fb_n)
  let n = length(dv)
  let before = dv[0,n-2]
  let after = dv[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rising = (before lt 0) and (after ge 0) and (t0 gt 10n)
  let crossing = t0 - before*(t1 - t0)/(after - before + 1e-30)
  * mean times length can fall just short of a whole count
  let count = floor(mean(rising)*length(rising) + 0.5)
  let last = vecmax(crossing*rising)
  let first = vecmin(crossing*rising + (1 - rising))
  let const.frequency = (count - 1)/(last - first + 1e-30)/1e6
  let const.count = count
  destroy all
  let figure[run] = frequency
  let cycles[run] = count
  let run = run + 1
end

let fmin = figure[0]
let fmax = figure[1]
let nmin = cycles[0]
let nmax = cycles[1]
echo "cycles read at the lowest and highest code: $&nmin and $&nmax"
* a ring that did not oscillate voids both figures
if (nmin ge 3) and (nmax ge 3)
  echo "ring_fmin_mhz = $&fmin"
  echo "ring_fmax_mhz = $&fmax"
else
  echo "ring: no oscillation at one end of the range, no figures"
end
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
