* Lumped microstrip line on TopMetal2, Q = 15 at 60 GHz

* Series L with a DC resistance and a skin ladder (R || L stages at 4, 40
* and 200 GHz), which makes the resistance rise as sqrt(f), so that it is
* r60 at 60 GHz. The ladder's internal inductance is taken out of lmain at
* 60 GHz, so the inductance there is l. Lines and the units' feeds share it.
.subckt series_skin a b params: l=10p r60=1 rdc=10m
.param g1 = {0.4222*(60/4)**2/(1+(60/4)**2)}
.param g2 = {0.6997*(60/40)**2/(1+(60/40)**2)}
.param g3 = {1.1531*(60/200)**2/(1+(60/200)**2)}
.param rskin = {max(r60 - rdc, 0.01*r60)/(g1 + g2 + g3)}
.param r1 = {0.4222*rskin}
.param r2 = {0.6997*rskin}
.param r3 = {1.1531*rskin}
.param l1 = {r1/(2*3.14159265*4e9)}
.param l2 = {r2/(2*3.14159265*40e9)}
.param l3 = {r3/(2*3.14159265*200e9)}
.param lint = {l1/(1+(60/4)**2) + l2/(1+(60/40)**2) + l3/(1+(60/200)**2)}
lmain a n1 {l - lint}
rdc n1 n2 {rdc}
rs1 n2 n3 {r1}
ls1 n2 n3 {l1}
rs2 n3 n4 {r2}
ls2 n3 n4 {l2}
rs3 n4 b {r3}
ls3 n4 b {l3}
.ends series_skin

* One line section: the series branch at Q = 15 at 60 GHz, then shunt C.
* With the DC resistance at 5 to 15 % of the 60 GHz loss, Q stays within
* about 10 % of 15*sqrt(f/60 GHz) from 10 to 110 GHz, and the DC part takes
* over below a few GHz.
.subckt line_section a b ref params: lsec=10p csec=4f rdc=10m
xseries a b series_skin l={lsec} r60={2*3.14159265*60e9*lsec/15} rdc={rdc}
cs b ref {csec}
.ends line_section

* Line of ten sections, so each stays under 15 degrees at 60 GHz for
* lines up to 150 degrees (about 1.1 mm at eeff = 3.2).
* z0 in ohm, len and w in m, rsh of the metal in ohm/sq.
.subckt line a b ref params: z0=50 len=100u w=10u eeff=3.2 rsh=11m
.param lsec = {len/10*z0*sqrt(eeff)/2.99792458e8}
.param csec = {len/10*sqrt(eeff)/(z0*2.99792458e8)}
.param rdc = {rsh*len/10/w}
x1 a n1 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x2 n1 n2 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x3 n2 n3 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x4 n3 n4 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x5 n4 n5 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x6 n5 n6 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x7 n6 n7 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x8 n7 n8 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x9 n8 n9 ref line_section lsec={lsec} csec={csec} rdc={rdc}
x10 n9 b ref line_section lsec={lsec} csec={csec} rdc={rdc}
.ends line
