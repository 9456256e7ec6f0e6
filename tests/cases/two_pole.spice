* Two-pole amplifiers in unity-gain feedback, ideal elements
* Each amplifier has a DC gain of 1000 and poles at 10 kHz and 20 MHz. The lossy
* one drives its 3 kohm load through 1 kohm, so its loop gain is 750.

.subckt amp inp inn out
e1 n1 0 inp inn 1000
r1 n1 n2 1k
c1 n2 0 15.915494309189533n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 7.957747154594767p
eout out 0 n4 0 1
.ends

.subckt weak inp inn out
e1 n1 0 inp inn 0.5
r1 n1 n2 1k
c1 n2 0 15.915494309189533n
eout out 0 n2 0 1
.ends

.subckt lossy inp inn out
xcore inp inn core amp
rout core out 1k
.ends

.subckt followers in1 out1 in2 out2 in3 out3 in4 out4
xamp1 in1 out1 out1 amp
xamp2 in2 out2 out2 amp
xweak in3 out3 out3 weak
xlossy in4 out4 out4 lossy
rload1 out1 0 10k
rload2 out2 0 10k
rload3 out3 0 10k
rload4 out4 0 3k
.ends
