hipspan line: band edges over every coarse code

.param wire_on=1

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
xref ref_in ref_in_b vcn vfn vbp ref_p ref_n vdd 0 hs_delay_cell wire={wire_on}

xline ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd 0 hs_line wire={wire_on}
.include $ROOT/netlists/hs_line.spice

* taps: output, divider and converter
xtap_out fb_p fb_n tap_out vdd 0 hs_d2s
xtap_div fb_p fb_n tap_div vdd 0 hs_d2s
xtap_stdc fb_p fb_n tap_stdc vdd 0 hs_d2s
* est input of the output buffer, divider and edge gate
ctap_out tap_out 0 5f
ctap_div tap_div 0 5f
ctap_stdc tap_stdc 0 5f

* The ring starts by itself from the operating point, but a differential kick on one stage
* brings every run to full swing at once and shortens each run.
.ic v(xline.line2_p)=1.6 v(xline.line2_n)=1.0

.control
set num_threads=1
option noinit
let vs = @vdd[dc]
let flo = vector(64)
let fhi = vector(64)
let index = vector(64)
let fskew = vector(4)
let band400 = 0
let band800 = 0
let fbare = vector(2)
let festimate = 1000
let frequency = 0
let count = 0
let stopped = 0
compose steps values 30 25 24 20 16 15 12 10 8
echo "coarse f_fine0_mhz f_fine255_mhz" > line_bands.txt

* runs 0-127 sweep the bands, 128-131 take the fine slope near mid code, 132-133 are bare
let run = 0
while run lt 134
  if run lt 128
    let coarse = floor(run/2)
    let fine = 255*(run % 2)
  end
  if run eq 128
    let dist = abs((flo + fhi)/2 - 400)
    let band400 = vecmax(index*(dist eq vecmin(dist)))
    let dist = abs((flo + fhi)/2 - 800)
    let band800 = vecmax(index*(dist eq vecmin(dist)))
  end
  if run ge 128
    let coarse = band400*(run lt 130) + band800*(run ge 130)
    let fine = 120 + 16*(run % 2)
  end
  if run eq 132
    alterparam wire_on=0
    reset
  end
  if run ge 132
    let coarse = 63*(run % 2)
    let fine = 255*(run % 2)
  end

  alter vc0 dc = vs*(coarse % 2)
  alter vc1 dc = vs*(floor(coarse/2) % 2)
  alter vc2 dc = vs*(floor(coarse/4) % 2)
  alter vc3 dc = vs*(floor(coarse/8) % 2)
  alter vc4 dc = vs*(floor(coarse/16) % 2)
  alter vc5 dc = vs*(floor(coarse/32) % 2)
  alter vf0 dc = vs*(fine % 2)
  alter vf1 dc = vs*(floor(fine/2) % 2)
  alter vf2 dc = vs*(floor(fine/4) % 2)
  alter vf3 dc = vs*(floor(fine/8) % 2)
  alter vf4 dc = vs*(floor(fine/16) % 2)
  alter vf5 dc = vs*(floor(fine/32) % 2)
  alter vf6 dc = vs*(floor(fine/64) % 2)
  alter vf7 dc = vs*(floor(fine/128) % 2)

  * about 50 steps a cycle from the last frequency found, never over 30 ps because longer
  * steps damp the slow bands numerically, and always a step that divides the run length
  * to avoid a vanishing last step
  let limit = 1e12/(50*festimate*1e6)
  let tmax = vecmax(steps*(steps le limit))*1e-12
  if tmax lt 8e-12
    let tmax = 8e-12
  end
  * band edges run 18 ns and are read after 6 ns, or 24 ns after a band below 450 MHz so that at least
  * three periods are read. The slope and bare runs take 24 ns and are read after 10 ns.
  let slow = (festimate lt 450) or (run lt 2)
  let tstop = 18n + 6n*((run ge 128) or slow)
  let tread = 6n + 4n*(run ge 128)
  tran 10p $&tstop 0 $&tmax

  * period of fb_p - fb_n from interpolated rising crossings after tread
  let dv = v(fb_p) - v(fb_n)
  let n = length(dv)
  let before = dv[0,n-2]
  let after = dv[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rising = (before lt 0) and (after ge 0) and (t0 gt tread)
  let crossing = t0 - before*(t1 - t0)/(after - before + 1e-30)
  let count = mean(rising)*length(rising)
  let last = vecmax(crossing*rising)
  let first = vecmin(crossing*rising + (1 - rising))
  let const.frequency = (count - 1)/(last - first)/1e6
  let const.count = count
  destroy all

  if count lt 3
    echo "line: ring did not oscillate at coarse $&coarse fine $&fine"
    let frequency = 0
    let stopped = stopped + 1
  end
  if run lt 128
    if fine eq 0
      let flo[coarse] = frequency
    else
      let fhi[coarse] = frequency
      let band_low = flo[coarse]
      echo "$&coarse $&band_low $&frequency" >> line_bands.txt
    end
    let index[coarse] = coarse
  end
  if run ge 128
    if run lt 132
      let fskew[run - 128] = frequency
    else
      let fbare[run - 132] = frequency
    end
  end
  if frequency gt 100
    let festimate = frequency
  end
  let run = run + 1
end

* least overlap of adjacent bands that reach 400-800 MHz
let low = flo[0,62]
let high = fhi[0,62]
let next_low = flo[1,63]
let next_high = fhi[1,63]
let reach = ((high ge 400) and (low le 800)) or ((next_high ge 400) and (next_low le 800))
let overlap = (high - next_low)/((high - low)/255)
let least = vecmin(overlap*reach + 1e6*(1 - reach))

let skew400 = 20000*(fskew[1]/fskew[0] - 1)/16
let skew800 = 20000*(fskew[3]/fskew[2] - 1)/16

let fmin = flo[0]
let fmax = fhi[63]
let fmin_bare = fbare[0]
let fmax_bare = fbare[1]
* a run that did not oscillate voids every figure
if stopped eq 0
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_codes = $&least"
  echo "skew_code_ps_400 = $&skew400"
  echo "skew_code_ps_800 = $&skew800"
  echo "fmin_bare_mhz = $&fmin_bare"
  echo "fmax_bare_mhz = $&fmax_bare"
else
  echo "line: $&stopped runs did not oscillate, no figures"
end
echo "bands used at 400 and 800 MHz: $&band400 and $&band800"
shell env PYTHONPATH=$ROOT python3 -m hipspan.cpu
.endc
.end
