CS-BPF response
* ----------------------------------------------------------------------
* response.sp   Filter response, phases and supply of csbpf
* ----------------------------------------------------------------------
* Wanted tones at 200, 180 and 160 MHz land at 0, +20 and +40 MHz of
* V_C, the image tone at 220 MHz at exactly -20 MHz. Each has a
* differential amplitude of vin at the pins. The window is 80 steps
* (50 ns), so every tone is on its 20 MHz grid. RSTB rises at 2 ns and
* the ring runs from about 6 ns. CK runs at 52% duty for its first 21
* periods, where the phases are read for the gap and overlap, and at
* 48% from there on, through the window. Each duty has its own pair of
* sources in series, at rest outside its own span.
*
* The window opens before the turn-on transient has gone. The measurement
* takes the filter pole from the difference of the outputs one window
* apart and removes the transient along it. The run prints the window's
* start as window_start_ns for the post script.

.param tck     = 1.25n
.param edge    = 30p
.param delay   = 0.5n
.param switch  = 21
.param release = 2n
.param vin     = 10m
.param vbias   = 0.6
.param window  = 62.5n
.param span    = 50n
.param tmax    = 10p
.param rtol    = 1e-3
.param vstart  = {vdd / 4 - 3m}

xdut IN_P IN_N OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK CKB RSTB IBIAS VDD VSS csbpf

* supplies, clock, reset and reference current
vdd VDD 0 {vdd}
vss VSS 0 0
vck52 CK CK48 pulse(0 {vdd} {delay} {edge} {edge} {0.52 * tck - edge} {tck} {switch})
vck48 CK48 0 pulse(0 {vdd} {delay + switch * tck} {edge} {edge} {0.48 * tck - edge} {tck})
vckb52 CKB CKB48 pulse({vdd} 0 {delay} {edge} {edge} {0.52 * tck - edge} {tck} {switch})
vckb48 CKB48 0 pulse(0 {-vdd} {delay + switch * tck} {edge} {edge} {0.48 * tck - edge} {tck})
vrst RSTB 0 pwl(0 0 {release} 0 {release + edge} {vdd})
ib IBIAS 0 50u

* tones, half the differential amplitude on each pin
vb IN_C 0 {vbias}
vp1 P1 IN_C sin(0 {vin / 2} 200meg)
vp2 P2 P1 sin(0 {vin / 2} 180meg)
vp3 P3 P2 sin(0 {vin / 2} 160meg)
vp4 IN_P P3 sin(0 {vin / 2} 220meg)
vn1 N1 IN_C sin(0 {-vin / 2} 200meg)
vn2 N2 N1 sin(0 {-vin / 2} 180meg)
vn3 N3 N2 sin(0 {-vin / 2} 160meg)
vn4 IN_N N3 sin(0 {-vin / 2} 220meg)

* outputs, with their bench load
cl0 OUT0 0 50f
cl1 OUT1 0 50f
cl2 OUT2 0 50f
cl3 OUT3 0 50f
cl4 OUT4 0 50f
cl5 OUT5 0 50f
cl6 OUT6 0 50f
cl7 OUT7 0 50f

* History and rotating nodes start 3 mV under VDD/4. The first steps lift
* their common mode by about 3 mV, and slow_cold, whose common-mode loop is
* slowest (about 40 ns), settles some 4 mV under VDD/4, so it starts near.
.ic v(OUT0)={vstart} v(OUT1)={vstart} v(OUT2)={vstart} v(OUT3)={vstart}
.ic v(OUT4)={vstart} v(OUT5)={vstart} v(OUT6)={vstart} v(OUT7)={vstart}
.ic v(xdut.R0)={vstart} v(xdut.R1)={vstart} v(xdut.R2)={vstart} v(xdut.R3)={vstart}
.ic v(xdut.R4)={vstart} v(xdut.R5)={vstart} v(xdut.R6)={vstart} v(xdut.R7)={vstart}

* The mixer nodes are held at VDD/4 in the operating point. Left free, the
* C_R-third fault at slow_cold found a second solution there, with the mixer
* nodes near 50 mV, which the common-mode loop leaves only slowly.
.ic v(xdut.M_P)={vdd / 4} v(xdut.M_N)={vdd / 4}

* Sparse, not KLU. With KLU the operating point failed at -40 C while the
* history and rotating nodes float in reset, and in a mismatch sample at tt
* a singular PSP noise node left the run crawling for over 8 minutes.
.options sparse reltol={rtol}
.tran 5p {window + span + 1n} 0 {tmax}
.meas tran window_start_ns param='window * 1e9'

.control
set num_threads=1
set numdgt=12
option numdgt=12
set wr_singlescale
set wr_vecnames

run
rusage all
wrdata response.txt v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT5) v(OUT6) v(OUT7) v(xdut.P0) v(xdut.P1) v(xdut.P2) v(xdut.P3) v(xdut.P4) v(xdut.P5) v(xdut.P6) v(xdut.P7) i(vdd)
.endc
.end
