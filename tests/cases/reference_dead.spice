* stand-in reference that stays in its zero-current state: only leakage at every port
.subckt reference OUT GND IBLEED IPEAK ICLAMP IVALLEY ICOMP
Rcore OUT GND 1e12
Rbleed IBLEED GND 1e12
Rpeak IPEAK GND 1e12
Rclamp ICLAMP GND 1e12
Rvalley OUT IVALLEY 1e12
Rcomp ICOMP GND 1e12
.ends reference
