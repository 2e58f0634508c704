* Channel testbench fixture: code pins, PTAT reference, input source and envelope load

* ngspice's default 1 pS across every junction is comparable to the pA node currents here
.option gmin=1e-15

* CODE PINS
.include code_pins.spice

* PTAT REFERENCE
* The last factor only lets the pin start from 0 V in the start-up run and is 1 within
* 1e-9 above 1 V.
.include reference.spice
vref_sense iref iref_sink 0
bref iref_sink vss i={iref0*(temper+273.15)/300.15*(1-exp(-max(v(iref_sink,vss),0)/0.05))}

* INPUT SOURCE
* sine current and 1 pF return to vss, only the 100 MOhm returns to vcm
iin vss source dc 0 ac 1 sin(0 {ipk} {fsig})
csource source vss 1p
rsource source vcm 100meg
vin_sense source in 0

* ENVELOPE LOAD
* diode-connected nfet standing in for the accelerator's input mirror
venv_sense env env_load 0
xmirror env_load env_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CHANNEL
* The servo's output lands on bp, ahead of the ammeter, so every reading of the band-pass
* current includes the servo's corner, ripple and noise. A second ammeter reads the servo alone.
vbp_sense bp bp_rect 0
vservo_sense servo bp 0
vss_tie vss 0 0
xdut in vcm env iref code0 code1 code2 code3 code4 lp bpq bp bp_rect servo rect_loop rect_loop vdd vss pawl_channel
