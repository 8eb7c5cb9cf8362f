* detector_standin: ENV's ripple and step from a stand-in envelope detector at ss_cold
* Run beside a corner header named corner.spice (a signoff run's ss_cold header.spice):
* ngspice -b detector_standin.spice. The pin is an ideal source at 0.83 V, the amplitude at
* -12 dBm at ss_cold with OUT held at 1.0 V (finding W3), on for 20 us, off for 12.5 us (100 %
* depth) with 1 us edges, then on again. The detector is a one-stage Dickson of two
* nfet_01v8_lvt diodes of W 0.84 um and L 0.15 um with a 100 fF pump capacitor, a 100 fF hold
* capacitor and an 11 nA bleed (IBLEED at ss_cold), and the comparator's input pair is its load.
.include corner.spice
.param vdd=1.0

Vam am 0 pwl(0 0 1u 0.83 20u 0.83 21u 0 32.5u 0 33.5u 0.83 45u 0.83)
Brf rf 0 v=v(am)*sin(2*3.14159265*868e6*time)
Cp rf p 100f
XD1 0 0 p 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XD2 p p env 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Ch env 0 100f
Ib env 0 11n

* input pair of the comparator, REF at 0.3 V, its tail node held where the tail sets it
Vout out 0 1.0
Vref ref 0 0.3
Vt t 0 0.80
XM1a a env t out sky130_fd_pr__pfet_01v8_lvt w=4 l=3
XM1b a env t out sky130_fd_pr__pfet_01v8_lvt w=4 l=3
XM1c a env t out sky130_fd_pr__pfet_01v8_lvt w=4 l=3
XM1d a env t out sky130_fd_pr__pfet_01v8_lvt w=4 l=3
Va a 0 0.4

.options method=gear
.control
set num_threads=1
tran 20p 45u 0 40p
meas tran env_high avg v(env) from=15u to=20u
meas tran ripple_pp pp v(env) from=19.9u to=20u
meas tran env_low min v(env) from=21u to=33u
meas tran fall_to_ref when v(env)=0.3 fall=1 td=20u
.endc
.end
