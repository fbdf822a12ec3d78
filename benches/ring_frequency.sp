hipspan ring: free-running frequency at the lowest and highest code

vdd vdd 0 {vdd}

* code, select and reference inputs through 1k source resistance, as from the logic
vc0 src_c0 0 0
vc1 src_c1 0 0
vc2 src_c2 0 0
vc3 src_c3 0 0
vc4 src_c4 0 0
vc5 src_c5 0 0
rc0 src_c0 c0 1k
rc1 src_c1 c1 1k
rc2 src_c2 c2 1k
rc3 src_c3 c3 1k
rc4 src_c4 c4 1k
rc5 src_c5 c5 1k
vf0 src_f0 0 0
vf1 src_f1 0 0
vf2 src_f2 0 0
vf3 src_f3 0 0
vf4 src_f4 0 0
vf5 src_f5 0 0
vf6 src_f6 0 0
vf7 src_f7 0 0
rf0 src_f0 f0 1k
rf1 src_f1 f1 1k
rf2 src_f2 f2 1k
rf3 src_f3 f3 1k
rf4 src_f4 f4 1k
rf5 src_f5 f5 1k
rf6 src_f6 f6 1k
rf7 src_f7 f7 1k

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

* bias and dacs as in the line, with their estimated wire loads until they are drawn
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd 0 hs_bias wire=1
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd 0 hs_dac_coarse wire=1
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd 0 hs_dac_fine wire=1

xring ref_p ref_n sel sel_b vcn vfn vbp fb_p fb_n vdd 0 hs_ring

* taps: output, divider and converter
xtap_out fb_p fb_n tap_out vdd 0 hs_d2s
xtap_div fb_p fb_n tap_div vdd 0 hs_d2s
xtap_stdc fb_p fb_n tap_stdc vdd 0 hs_d2s
* est input of the output buffer, divider and edge gate
ctap_out tap_out 0 5f
ctap_div tap_div 0 5f
ctap_stdc tap_stdc 0 5f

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
  let level = vs*run
  alter vc0 dc = level
  alter vc1 dc = level
  alter vc2 dc = level
  alter vc3 dc = level
  alter vc4 dc = level
  alter vc5 dc = level
  alter vf0 dc = level
  alter vf1 dc = level
  alter vf2 dc = level
  alter vf3 dc = level
  alter vf4 dc = level
  alter vf5 dc = level
  alter vf6 dc = level
  alter vf7 dc = level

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
