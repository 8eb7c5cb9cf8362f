* stand-in reference for the comparator benches: only ICOMP, a constant 10 nA sink
.subckt reference OUT GND IBLEED IPEAK ICLAMP IVALLEY ICOMP
Rbleed IBLEED GND 1e12
Rpeak IPEAK GND 1e12
Rclamp ICLAMP GND 1e12
Rvalley OUT IVALLEY 1e12
Bcomp ICOMP GND I = 10n
.ends reference
