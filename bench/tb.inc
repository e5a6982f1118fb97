* ------------------------------------------------------------
* tb.inc  shared testbench parts: drivers, photodiode, loads
* ------------------------------------------------------------

* ------------------------------------------------------------
* digital drivers, 5 ns edges through 1 kOhm
* ------------------------------------------------------------
.subckt strobe out params: delay=0 width=1u period=1m
vsrc src 0 pulse(0 {vdd} {delay} 5n 5n {width} {period})
rsrc src out 1k
.ends strobe

.subckt level out params: high=0
vsrc src 0 dc {high*vdd}
rsrc src out 1k
.ends level

* host timing: phases of 250 us awake for 60 us, ref in the LED phases,
* each channel's track strobe at 20 to 40 us of its LED and dark phase
* and its sub strobe at 42 to 60 us of the dark phase
.subckt host pd_n ref r_led r_dark r_sub i_led i_dark i_sub params: red=10u ir=510u
xpdn  pd_n   strobe delay={min(red,ir)} width=60u period=250u
xrefs ref    strobe delay={min(red,ir)} width=5u  period=500u
xrled r_led  strobe delay={red+20u}     width=20u period=1m
xrdrk r_dark strobe delay={red+270u}    width=20u period=1m
xrsub r_sub  strobe delay={red+292u}    width=18u period=1m
xiled i_led  strobe delay={ir+20u}      width=20u period=1m
xidrk i_dark strobe delay={ir+270u}     width=20u period=1m
xisub i_sub  strobe delay={ir+292u}     width=18u period=1m
.ends host

* test mode off: test_en, tinj and tcode held low
.subckt test_off test_en tinj tcode3 tcode2 tcode1 tcode0
xte test_en level high=0
xti tinj    level high=0
xt3 tcode3  level high=0
xt2 tcode2  level high=0
xt1 tcode1  level high=0
xt0 tcode0  level high=0
.ends test_off

* ------------------------------------------------------------
* photodiode and light
* ------------------------------------------------------------
* Light enters the receiver at pda and leaves at pdk.
.subckt photodiode pda pdk
cpd   pdk pda 30p
idark pdk pda dc 100p
.ends photodiode

* steady room light plus LED pulses, on from 0 to 45 us of the phase
.subckt light pda pdk params: room=0 led=0 delay=0 period=1m
iroom pdk pda dc {room}
iled  pdk pda pulse(0 {led} {delay} 1u 1u 44u {period})
.ends light

* ------------------------------------------------------------
* chip reference and converter inputs
* ------------------------------------------------------------
* 1 uA sourced into iref from a 1 GOhm source impedance
.subckt reference iref
iref 0 iref dc 1u
rsrc iref 0 1g
.ends reference

* converter sampling capacitors, 2 pF a side
.subckt converter out_p out_n vss
xcp out_p vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xcn out_n vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
.ends converter
