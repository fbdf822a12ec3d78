select window of hs_divider against the fb edge at the hs_mux inputs

.param per=1.25n b3=1 b2=1 b1=1 b0=1
vsup vdd 0 {vdd}

* line clock, 1.8 V to 1.0 V swing
vlp linep 0 pulse(1.0 1.8 0 80p 80p {per/2-80p} {per})
vln linen 0 pulse(1.8 1.0 0 80p 80p {per/2-80p} {per})
rlp linep fb_p 100
rln linen fb_n 100

* reference, cmos for the flags and line swing for the mux
vrc refs 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rrc refs ref 1k
vrp refps 0 pulse(1.0 1.8 5n 80p 80p 9.92n 20n)
vrn refns 0 pulse(1.8 1.0 5n 80p 80p 9.92n 20n)
rrp refps ref_p 100
rrn refns ref_n 100

* divide ratio and injection enable
vb3 b3s 0 {b3*vdd}
vb2 b2s 0 {b2*vdd}
vb1 b1s 0 {b1*vdd}
vb0 b0s 0 {b0*vdd}
ven ens 0 {vdd}
rb3 b3s n3 1k
rb2 b2s n2 1k
rb1 b1s n1 1k
rb0 b0s n0 1k
ren ens inj_en 1k

* mux bias
vcn vcn 0 0.7
vfn vfn 0 0.6
vbp vbp 0 0.9

xconv fb_p fb_n clk vdd 0 hs_d2s
xdiv clk n0 n1 n2 n3 inj_en ref sel sel_b valid early late cnt0 cnt1 cnt2 cnt3 div vdd 0 hs_divider
xmux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp out_p out_n vdd 0 hs_mux

* est wire load, next delay cell and flag bridges
cout_p out_p 0 10f
cout_n out_n 0 10f
cvalid valid 0 5f
cearly early 0 5f
clate late 0 5f
cdiv div 0 5f

.control
set num_threads=1
set errors = 0

* N = 16 at 800 MHz
tran 10p 75n
let t1 = -1
let t2 = -1
let t3 = -1
let tedge = -1
let tshut = -1
meas tran t1 when v(sel)=v(sel_b) rise=1 > /dev/null
meas tran t2 when v(sel)=v(sel_b) rise=2 > /dev/null
meas tran t3 when v(sel)=v(sel_b) rise=3 > /dev/null
meas tran tedge when v(fb_p)=v(fb_n) rise=1 td=t3 > /dev/null
meas tran tshut when v(sel)=v(sel_b) fall=1 td=t3 > /dev/null
let open800 = (tedge - t3) * 1e12
let close800 = (tshut - tedge) * 1e12
set open800 = "$&open800"
set close800 = "$&close800"
if abs((t2 - t1) / 1.25n - 16) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end
if abs((t3 - t2) / 1.25n - 16) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end

* N = 12 at 600 MHz
alterparam per=1.6667n
alterparam b2=0
reset
tran 10p 75n
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(sel)=v(sel_b) rise=1 > /dev/null
meas tran t2 when v(sel)=v(sel_b) rise=2 > /dev/null
meas tran t3 when v(sel)=v(sel_b) rise=3 > /dev/null
if abs((t2 - t1) / 1.6667n - 12) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end
if abs((t3 - t2) / 1.6667n - 12) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end

* N = 8 at 400 MHz
alterparam per=2.5n
alterparam b3=0
alterparam b2=1
reset
tran 10p 85n
let t1 = -1
let t2 = -1
let t3 = -1
let tedge = -1
let tshut = -1
meas tran t1 when v(sel)=v(sel_b) rise=1 > /dev/null
meas tran t2 when v(sel)=v(sel_b) rise=2 > /dev/null
meas tran t3 when v(sel)=v(sel_b) rise=3 > /dev/null
meas tran tedge when v(fb_p)=v(fb_n) rise=1 td=t3 > /dev/null
meas tran tshut when v(sel)=v(sel_b) fall=1 td=t3 > /dev/null
let open400 = (tedge - t3) * 1e12
let close400 = (tshut - tedge) * 1e12
set open400 = "$&open400"
set close400 = "$&close400"
if abs((t2 - t1) / 2.5n - 8) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end
if abs((t3 - t2) / 2.5n - 8) > 0.5
  let bad = $errors + 1
  set errors = "$&bad"
end

echo "open_ps_800 = $open800"
echo "close_ps_800 = $close800"
echo "open_ps_400 = $open400"
echo "close_ps_400 = $close400"
echo "count_errors = $errors"
.endc
.end
