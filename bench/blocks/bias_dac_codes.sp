bias_dac code bench: ibias at each bit alone, leakage, levels, vref's impedance and the noise of vref and vcm
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

* ngspice puts gmin (1 pS) across every junction, which alone reads as 1.7 pA for each
* switch drain on ibias at 1.98 V. It is lowered so that the leakage figures are the model's own.
.option gmin=1e-15

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
viref iref irefsink 0
bref irefsink 0 I = {iref0}*(temper + 273.15)/300.15

* CODE PINS
* Each pin is set by alter below, without reparsing the netlist.
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
vcode4 drive4 0 0
rcode0 drive0 code0 10k
rcode1 drive1 code1 10k
rcode2 drive2 code2 10k
rcode3 drive3 code3 10k
rcode4 drive4 code4 10k

xdut iref code0 code1 code2 code3 code4 ibias vcm vref itie itie_bpq irect park vdd vss bias_dac

* LOADS
* ibias feeds the core's bias lines through an ammeter, so vref carries the core's 2 I_B sink.
* A unit ac current into vref, then into vcm, reads each impedance.
vibias ibias ibias_core 0
xlines ibias_core vbp vbpc vbnc vref vdd vss core_lines
cwire_vref vref vss 20f
virect irect rectload 0
vrectload rectload 0 0.6
vitie itie tieload 0
xtieload tieload tieload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtiebpqload itie_bpq itie_bpq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
inoise_ref vss vref dc 0 ac 1
ivcm_probe vss vcm dc 0 ac 0

.control
op
let high = v(vdd)
set high = "$&high"
let iref_na = i(viref)*1e9
echo "iref_na = $&iref_na"

* CODES
* Every unit is off at code 0, so ibias there is the leakage of the 31 off units.
foreach code 0 1 2 4 8 16 31
  let bits = $code
  let bit = 0
  while bit < 5
    let level = $high*(floor(bits/2^bit) - 2*floor(bits/2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let ibias_na = i(vibias)*1e9
  let vref_v = v(vref)
  let vcm_v = v(vcm)
  let irect_na = i(virect)*1e9
  echo "ibias_code{$code}_na = $&ibias_na"
  echo "vref_code{$code}_v = $&vref_v"
  echo "vcm_code{$code}_v = $&vcm_v"
  echo "irect_code{$code}_na = $&irect_na"
  if $code > 0
    alter @inoise_ref[acmag] = 1
    alter @ivcm_probe[acmag] = 0
    ac dec 20 20 200k
    write dac_vref_c{$code}.raw v(vref)
    alter @inoise_ref[acmag] = 0
    alter @ivcm_probe[acmag] = 1
    ac dec 20 20 200k
    write dac_vcm_c{$code}.raw v(vcm)
    noise v(vref) inoise_ref dec 20 20 200k
    setplot previous
    write dac_noise_vref_c{$code}.raw onoise_spectrum
    noise v(vcm) inoise_ref dec 20 20 200k
    setplot previous
    write dac_noise_vcm_c{$code}.raw onoise_spectrum
  end
end
.endc
.end
