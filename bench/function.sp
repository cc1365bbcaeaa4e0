function: the whole limiter on transistors through the function sequence of the architecture
* Rectifier model throughout (current source || 2 kOhm into 1 nF), sources ramped at most
* 6.5 mA/ms; EN from the tag's CMOS driver on VRECT; RANGE static. Each check prints its value:
* (1) EN low, source at the limit + 0.2 V open-circuit level: limiter current at most 1.0 uA
* (2) EN rises: VRECT settles within 50 mV of nominal
* (3) source to the 1 mA level: within 50 mV
* (4) source to the 5 mA level: not above nominal + 50 mV
* (5) source down to the 0.9 x nominal level: limiter current at most 1.0 uA
* (6) source from zero with EN high, ramped over 1 ms to the 2.3 V level: limiter current at
*     most 1.0 uA from VRECT = 1.5 V on (all below 0.9 x nominal)
* and VRECT above 3.30 V at any time is a miss. misses = checks failed.
* While the limiter limits in the slow steps (from EN's edge until the source falls past the
* limit's level in step 5) the deck also prints vfb_deficit_mv, the largest VREF - VFB, and cuts,
* the number of SW falls (the main shunt's source switch opening); review R39 asks for none.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param i1={(vnom+0.2)/2000}
.param i3={vnom/2000+1e-3}
.param i4={vnom/2000+5e-3}
.param i5={0.9*vnom/2000}
.param i6={2.3/2000}

Isrc 0 vr dc 0 pwl(0 0 0.3m {i1} 2.5m {i1} 2.7m {i3} 4.0m {i3} 4.7m {i4} 5.7m {i4}
+ 6.6m {i5} 8.5m {i5} 8.8m 0 9.3m 0 10.3m {i6} 10.5m {i6})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
* EN: low until 1.0 ms, then high (a 1 us edge into the tag's CMOS driver)
Ven en_in 0 pwl(0 0 1.0m 0 1.001m 3.3)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
Vpar pvnom 0 {vnom}
Rpar pvnom 0 1
* step 5's ramp passes the limit's level (VRECT/2 kOhm = VNOM/2 kOhm) here
.csparam tpass = {5.7m + 0.9m*(i4 - vnom/2000)/(i4 - i5)}

.control
save v(vrect) i(vsense) v(pvnom) v(vref) v(xdut.vfb) v(xdut.sw)
* largest step 0.5 us: on 2 us the slow world's cut stopped the solver (design note 113)
tran 1u 10.5m 0 0.5u
let vn = v(pvnom)[0]
let misses = 0
meas tran c1 avg i(vsense) from=0.8m to=1.0m
meas tran v2 avg v(vrect) from=2.0m to=2.5m
meas tran v3 avg v(vrect) from=3.5m to=4.0m
meas tran v4 avg v(vrect) from=5.2m to=5.7m
meas tran c5 avg i(vsense) from=8.0m to=8.5m
meas tran t6 when v(vrect)=1.5 rise=1 from=9.3m
meas tran c6 max i(vsense) from=$&t6 to=10.5m
meas tran vmax max v(vrect) from=0 to=10.5m
let chk1_ua = c1*1e6
let chk2_mv = (v2 - vn)*1000
let chk3_mv = (v3 - vn)*1000
let chk4_mv = (v4 - vn)*1000
let chk5_ua = c5*1e6
let chk6_ua = c6*1e6
echo "chk1_ua = $&chk1_ua"
echo "chk2_mv = $&chk2_mv"
echo "chk3_mv = $&chk3_mv"
echo "chk4_mv = $&chk4_mv"
echo "chk5_ua = $&chk5_ua"
echo "chk6_ua = $&chk6_ua"
echo "vmax_v = $&vmax"
if chk1_ua > 1.0
  let misses = misses + 1
end
if abs(chk2_mv) > 50
  let misses = misses + 1
end
if abs(chk3_mv) > 50
  let misses = misses + 1
end
if chk4_mv > 50
  let misses = misses + 1
end
if chk5_ua > 1.0
  let misses = misses + 1
end
if chk6_ua > 1.0
  let misses = misses + 1
end
if vmax > 3.3
  let misses = misses + 1
end
echo "misses = $&misses"

* the slow steps while limiting
let vfb_deficit_mv = 1e6
let m_def = -1
let deficit = v(vref) - v(xdut.vfb)
meas tran m_def max deficit from=1.0m to=$&tpass
if m_def > -1
  let vfb_deficit_mv = m_def*1e3
end
let sw = v(xdut.sw) - 0.5*v(vrect)
let on = sw gt 0
let npts = length(time)
let na = npts - 2
let nb = npts - 1
let inside = (time[1,nb] gt 1.0m)*(time[1,nb] lt tpass)
let fall = on[0,na]*(1 - on[1,nb])*inside
let cuts = floor(mean(fall)*length(fall) + 0.5)
echo "vfb_deficit_mv = $&vfb_deficit_mv"
echo "cuts = $&cuts"
.endc
.end
