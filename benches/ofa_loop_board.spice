* Excitation core on the OFA loop board: probes, switch controls, Rref, sensor,
* isolation and storage capacitors, chokes for the charge state and the common-mode kick.
* EXCITATION CORE AND LOOP PROBES
* FB is a MOS gate, so a series source at FB reads the return ratio exactly.
xcore vdd vss ib_ofap ib_ofan vrefh vrefl fbp fbn bp bn r1 r2 e1 e2
+ k1_n k2 k3 k4 cha_e1 cha_e2 chb_e1 chb_e2 byp excitation_core
vprobep fbp r1 dc 0 ac 0
vproben fbn r2 dc 0 ac 0

* SWITCH CONTROLS
vcha cha vss {vdd}
vchb chb vss 0
voff off vss 0
rcha1 cha cha_e1 10k
rcha2 cha cha_e2 10k
rchb1 chb chb_e1 10k
rchb2 chb chb_e2 10k
rbyp off byp 10k
rk1 vdd k1_n 10k
rk2 off k2 10k
rk3 off k3 10k
rk4 off k4 10k

* BOARD
rref r1 r2 {rref}
rx x 0 {rref}
c1 e1 x 1u
c2 e2 0 1u
c3 bp bn 220n
cpin_r1 r1 vss 5p
cpin_r2 r2 vss 5p
cpin_bp bp vss 5p
cpin_bn bn vss 5p
cpin_e1 e1 vss 5p
cpin_e2 e2 vss 5p
* IA input capacitors in the reference phase
xcia1 r1 vss sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1 m=1
xcia2 r2 vss sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1 m=1

* Charge state at the start of a drive half: C3 holds VDD, C1 and C2 are empty.
* The chokes carry it into the operating point and are open above 100 Hz.
vhold3 bp hold3 {vdd}
lhold3 hold3 bn 1k
lhold1 e1 x 1k
lhold2 e2 0 1k

* WIRE LOADS
cw_r1 r1 vss 40f
cw_r2 r2 vss 40f
cw_bp bp vss 40f
cw_bn bn vss 40f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_vrefh vrefh vss 30f
cw_vrefl vrefl vss 30f
cw_ibp ib_ofap vss 20f
cw_ibn ib_ofan vss 20f

* COMMON-MODE CHARGE STEP
* 1 pC into each of R1 and R2, 0.5 us edge
vkick kick vss pwl(0 0 10u 0 10.5u 1)
ckick1 kick r1 1p
ckick2 kick r2 1p
