* the response bench's tones, half the differential amplitude on each pin
.param vin = 10m
vb IN_C 0 0.6
vp1 T1 IN_C sin(0 {vin / 2} 200meg)
vp2 T2 T1 sin(0 {vin / 2} 180meg)
vp3 T3 T2 sin(0 {vin / 2} 160meg)
vp4 IN_P T3 sin(0 {vin / 2} 220meg)
vn1 U1 IN_C sin(0 {-vin / 2} 200meg)
vn2 U2 U1 sin(0 {-vin / 2} 180meg)
vn3 U3 U2 sin(0 {-vin / 2} 160meg)
vn4 IN_N U3 sin(0 {-vin / 2} 220meg)
