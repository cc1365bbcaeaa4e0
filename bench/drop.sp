drop: a fast fall of the reader field while the limiter shunts 5 mA (RANGE 1)
* A second review's case: settled at the 5 mA level (source 6.5 mA), the source falls within
* 2 us to the level that gives 2.70 V open-circuit (1.35 mA), as when the reader's field weakens.
* This falling edge is the one place a bench changes a source faster than 6.5 mA/ms: the rule
* guards against rising steps, which would drive VRECT past the devices' rating. vmin_v is the
* lowest VRECT after the fall; t_rec_us the time from the fall until VRECT last enters (and
* stays in) 2.70 V +/- 50 mV, 1e6 if it is not there at the end or the shunt still conducts
* more than 1 uA.
.include ../netlist/vistaglimiter.spice
.include tb_front.inc

.param range=1
.param vnom={2.5+0.5*range}
.param ihi={vnom/2000+5e-3}
.param ilo={0.9*vnom/2000}

Isrc 0 vr dc 0 pwl(0 0 1m {ihi} 2m {ihi} 2.002m {ilo} 4m {ilo})
Rsrc vr 0 2k
Csrc vr 0 1n
Vsense vr vrect dc 0
xdut vrect 0 vref en rng vistaglimiter
Vref0 vref0 0 1.2
Rref vref0 vref 10k
Ben en_in 0 V=V(vr)
xen vr en_in en 0 tb_drv
* the driver's input is VRECT-referred (RANGE x VRECT), as the tag's logic would give it
Brg rg_in 0 V={range}*V(vr)
xrg vr rg_in rng 0 tb_drv
Vpar pvset 0 {0.9*vnom}
Rpar pvset 0 1

.control
save v(vrect) i(vsense) v(pvset)
tran 0.2u 4m 0 1u
let vset = v(pvset)[0]
let vbandlo = vset - 0.05
let vbandhi = vset + 0.05
meas tran vmin_v min v(vrect) from=2m to=4m
meas tran vend avg v(vrect) from=3.9m to=4m
meas tran iend avg i(vsense) from=3.9m to=4m
let t_rec_us = 1e6
let tlo = 2m
let thi = 2m
meas tran tlo when v(vrect)=$&vbandlo cross=last from=2m
meas tran thi when v(vrect)=$&vbandhi cross=last from=2m
if abs(vend - vset) < 0.05
  if iend < 1e-6
    let tlast = tlo
    if thi > tlo
      let tlast = thi
    end
    let t_rec_us = (tlast - 2m)*1e6
  end
end
let iend_ua = iend*1e6
echo "vend_v = $&vend"
echo "iend_ua = $&iend_ua"
echo "t_rec_us = $&t_rec_us"
.endc
.end
