* ============================================================================
* outmirror.cir : push-pull x32 output current mirror
* ============================================================================
.subckt outmirror om_n om_p iout isense ibn pd pd_b vdda vss

* cascode gate bias
XM1   ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1       ; NMOS cascode gate, NMOS units at Vds 0.2 V
XM2   vcp ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1       ; copies ibn into the PMOS stack
XM3   x vcp vdda vdda sky130_fd_pr__pfet_01v8 W=0.6 L=1 nf=1     ; triode, PMOS units at Vsd about 0.13 V
XM4   vcp vcp x vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1        ; two cascode units at their own density
XM5   vcp vcp x vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1

* NMOS half, input and sense
XM6   n1 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1       ; unit, L=2 so that the sense unit matches the 32 output units; gate line pole near 1.5 MHz
XM7   om_p ibn n1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1       ; unit cascode
XM8   n3 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM9   isense ibn n3 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* PMOS half, input and sense
XM10  p1 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ; unit, LVT keeps om_n high at 1.62 V, L=2 for matching
XM11  om_n vcp p1 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1      ; unit cascode, standard Vt for power-down
XM12  p3 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM13  isense vcp p3 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1

* Power-down holds both mirror gates off. Left floating, om_n sits near
* 0.7 V, and once the cascodes bias up its diode recharges it through a x32
* copy, which put 80 uA into the electrode at release. The PMOS gate line
* carries twice the NMOS line's capacitance, so its hold is the stronger
* one, and both halves switch off together at power-down entry.
XM14  om_n pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XM15  om_p pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1

* The x32 copies are single-finger units. The kit scales its corner Vth shift
* with the total W of an instance, so one nf=32 device would not copy at 32
* in ss and ff.

* NMOS half, output
XM100 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1       ; 32 units as XM6
XM101 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM102 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM103 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM104 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM105 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM106 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM107 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM108 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM109 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM110 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM111 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM112 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM113 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM114 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM115 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM116 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM117 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM118 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM119 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM120 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM121 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM122 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM123 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM124 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM125 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM126 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM127 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM128 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM129 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM130 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM131 n2 om_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM200 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1       ; 32 units as XM7
XM201 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM202 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM203 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM204 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM205 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM206 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM207 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM208 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM209 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM210 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM211 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM212 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM213 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM214 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM215 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM216 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM217 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM218 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM219 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM220 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM221 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM222 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM223 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM224 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM225 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM226 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM227 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM228 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM229 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM230 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM231 iout ibn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* PMOS half, output
XM300 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ; 32 units as XM10
XM301 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM302 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM303 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM304 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM305 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM306 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM307 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM308 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM309 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM310 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM311 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM312 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM313 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM314 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM315 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM316 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM317 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM318 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM319 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM320 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM321 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM322 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM323 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM324 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM325 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM326 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM327 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM328 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM329 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM330 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM331 p2 om_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
XM400 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1      ; 32 units as XM11
XM401 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM402 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM403 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM404 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM405 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM406 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM407 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM408 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM409 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM410 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM411 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM412 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM413 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM414 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM415 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM416 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM417 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM418 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM419 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM420 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM421 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM422 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM423 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM424 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM425 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM426 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM427 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM428 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM429 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM430 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XM431 iout vcp p2 vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1

* wiring
Cw1   om_p vss 20f
Cw2   om_n vss 20f
Cw3   iout vss 20f
Cw4   n2 vss 10f
Cw5   p2 vss 10f
Cw6   isense vss 5f
Cw7   ibn vss 10f
Cw8   vcp vss 10f
Cw9   x vss 2f
Cw10  n1 vss 2f
Cw11  n3 vss 2f
Cw12  p1 vss 2f
Cw13  p3 vss 2f
.ends
