Design failures
===============

Each failure met while designing the channel, with its cause and the fix. Figures come from the
block benches in bench/blocks and the channel benches, run with scripts/block or signoff sim at
the corner named.

Rectifier
---------

- The two half-waves differed by 8% and each mirror stage gained about 8%. The models give a
  drain-voltage dependent current at these levels that does not shrink with L (seen at L = 8,
  16 and 20 um). Every mirror side is now a main device under a self-cascode on the same gate,
  which brought the half-wave mismatch to about 1.5% at tt.
- Idle and mirror readings carried several pA of false leakage. ngspice's default gmin of 1 pS
  sits across every reverse-biased junction, which is comparable to the pA node currents here.
  All benches now run with gmin = 1e-15 S. At tt the idle envelope read 20.8 pA with the default
  and 16.4 pA with the lower gmin.
- The envelope at 8 kHz was 0.46 of 2/π of the peak. A pfet well tied to the input put about
  100 fF of gate-to-bulk capacitance on it. The input pfet's bulk moved to vdd (ratio 0.77).
- The 8 kHz ratio then stopped at 0.77 because five-unit series stacks at the input added
  internal-node capacitance. Single-unit input devices, with the ratio moved into the bias
  divider, give 0.94 to 0.96.
- Silence read 31.5 pA at ff_hot, above the 30 pA that channel_rejection leaves. The quiescent
  current was too high. The feed mirror now divides by 6 instead of 4 (23 pA at ff_hot).
- The quiescent current came out 2 to 10 times off target when ratios were set by W/L between
  unlike geometries, because current per square differs between narrow, wide, short and long
  devices, and differently at each corner. Every ratio is now made of repeated identical units.
