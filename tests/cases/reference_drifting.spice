* stand-in reference whose IBLEED still rises at the end of the run, 2 nA every 100 us
.subckt reference OUT GND IBLEED IPEAK ICLAMP IVALLEY ICOMP
Bcore OUT GND I = 5n
Bbleed IBLEED GND I = 20n + time * 2e-5
Bpeak IPEAK GND I = 10n
Bclamp ICLAMP GND I = 10n
Bvalley OUT IVALLEY I = 10n
Bcomp ICOMP GND I = 10n
.ends reference
