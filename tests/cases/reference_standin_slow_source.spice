* stand-in reference: 5 nA of core from 2 us, each output a linear ramp to its current from 2 us
* over 10 us, but IVALLEY over 30 us
.subckt reference OUT GND IBLEED IPEAK ICLAMP IVALLEY ICOMP
Bcore OUT GND I = 5n * min(1, max(0, (time - 2u) / 10u))
Bbleed IBLEED GND I = 20n * min(1, max(0, (time - 2u) / 10u))
Bpeak IPEAK GND I = 10n * min(1, max(0, (time - 2u) / 10u))
Bclamp ICLAMP GND I = 10n * min(1, max(0, (time - 2u) / 10u))
Bvalley OUT IVALLEY I = 10n * min(1, max(0, (time - 2u) / 30u))
Bcomp ICOMP GND I = 10n * min(1, max(0, (time - 2u) / 10u))
.ends reference
