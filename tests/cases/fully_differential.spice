* Fully differential amplifier in resistive feedback, ideal elements
* Differential gain 2000 with poles at 10 kHz and 20 MHz. Common-mode
* gain -40 from input to output common mode with poles at 100 kHz and 5 MHz.
* The 1 kohm output resistors and the 2 kohm feedback paths make both feedback
* factors 1/3.

.subckt fdamp inp inn outp outn
ed1 d1 0 inp inn 2000
rd1 d1 d2 1k
cd2 d2 0 15.915494309189533n
ed3 d3 0 d2 0 1
rd3 d3 d4 1k
cd4 d4 0 7.957747154594767p
eca c1 ca inp 0 -20
ecb ca 0 inn 0 -20
rc1 c1 c2 1k
cc2 c2 0 1.5915494309189533n
ec3 c3 0 c2 0 1
rc3 c3 c4 1k
cc4 c4 0 31.830988618379067p
eop opi cp d4 0 0.5
rop opi outp 1k
ecp cp 0 c4 0 1
eon oni cn d4 0 -0.5
ron oni outn 1k
ecn cn 0 c4 0 1
.ends

.subckt fdtop sp sn op on
xamp ap an op on fdamp
r1 sp an 1k
r2 op an 1k
r3 sn ap 1k
r4 on ap 1k
.ends
