* ideal phases: 560 ps pulses with 25 ps edges, P_k one step after P_(k-1)
.param ts = 625p
.param first = 6n
vph0 P0 0 pulse(0 {vdd} {first}          25p 25p 560p {8 * ts})
vph1 P1 0 pulse(0 {vdd} {first + ts}     25p 25p 560p {8 * ts})
vph2 P2 0 pulse(0 {vdd} {first + 2 * ts} 25p 25p 560p {8 * ts})
vph3 P3 0 pulse(0 {vdd} {first + 3 * ts} 25p 25p 560p {8 * ts})
vph4 P4 0 pulse(0 {vdd} {first + 4 * ts} 25p 25p 560p {8 * ts})
vph5 P5 0 pulse(0 {vdd} {first + 5 * ts} 25p 25p 560p {8 * ts})
vph6 P6 0 pulse(0 {vdd} {first + 6 * ts} 25p 25p 560p {8 * ts})
vph7 P7 0 pulse(0 {vdd} {first + 7 * ts} 25p 25p 560p {8 * ts})
