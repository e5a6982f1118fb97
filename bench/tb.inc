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
