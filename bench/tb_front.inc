* Bench-side pieces shared by the whole-limiter benches (not part of the IP).
*
* tb_drv: the tag logic's CMOS driver of a VRECT-referred pin (EN from the POR, or RANGE):
* two sg13_hv inverters powered from VRECT, fed from a ground-referenced control voltage, with
* 10 kOhm in series to the pin, so the pin sees a real edge and a real source impedance.
.subckt tb_drv VDD IN OUT VSS
xp1 n1 IN VDD VDD sg13_hv_pmos w=1u l=0.45u
xn1 n1 IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xp2 n2 n1 VDD VDD sg13_hv_pmos w=1u l=0.45u
xn2 n2 n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
rout n2 OUT 10k
.ends tb_drv
