ota_gain -- open-loop gain of the OTA alone, loaded as vgp
* ==============================================================================
* ota_gain.spice -- open-loop gain of the OTA cell on its own
* ==============================================================================
.include cells/ota.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply vdd  0       {vdd}
Vota    vdd  vdd_ota 0
Ibias   vdd  bias    1u
XM1     bias bias 0 0 sg13_lv_nmos w=16u l=4u ng=4

* ------------------------------------------------------------------------------
* Amplifier, enabled
* ------------------------------------------------------------------------------
Xdut vdd_ota inp inn bias 0 out 0 ota

* ------------------------------------------------------------------------------
* Load as vgp
* ------------------------------------------------------------------------------
* The output leg (two units) feeds a copy of M1, which closes the loop at DC.
* The other six units and the start-up sense gate sink to vss, because only
* their gates load vgp.
XP3a fb   out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP3b fb   out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1a 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1b 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP1c 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2a 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2b 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XP2c 0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
XS1  0    out vdd vdd sg13_lv_pmos w=5u l=4u ng=1
Vloop fb  fbd 0
XMF  fbd  fbd 0 0 sg13_lv_nmos w=16u l=4u ng=4
Xwvgp out 0 cparasitic c=40f

* ------------------------------------------------------------------------------
* Loop broken for AC
* ------------------------------------------------------------------------------
* The inductors hold both inputs at their DC points, fb on the non-inverting
* input as nb is in the reference, and open the loop above a few mHz.
Lp  fb   inp 1e6
Ln  bias inn 1e6
Cp  inp  drp 1
Cn  inn  drn 1
Vdp drp  0   dc 0 ac  0.5
Vdn drn  0   dc 0 ac -0.5

.nodeset v(bias)=0.3 v(fb)=0.3 v(inp)=0.3 v(inn)=0.3 v(out)={vdd-0.5}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
op
let iloop_op = i(vloop)
let iota_op  = i(vota)
let vout_op  = v(out)
ac dec 20 1 100meg
let iloop   = 0 * real(frequency) + op1.iloop_op
let iota    = 0 * real(frequency) + op1.iota_op
let vout    = 0 * real(frequency) + op1.vout_op
let gain    = v(out) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_vecnames
set wr_singlescale
wrdata ota_gain.dat iloop iota vout gain_re gain_im
.endc

.end
