* synthetic loops with known gains for the booster bench's measurement
* ============================================================================
* loops.cir                   three loops of known gain and poles
* ============================================================================
* The test replaces the parameters below.  Each loop inverts its load node
* through a gain, one pole (loop) or two poles (boosters), a buffer and a
* 1 kOhm output, and its load is 1 MOhm to ground.

.param a_loop = 1000 p_loop = 10e3
.param a_p = 100 p1_p = 300e3 p2_p = 200e6
.param a_n = 100 p1_n = 400e3 p2_n = 150e6

* ---------------------------------------------------------------- amplification loop
eap   ap1 0 outp 0 {-a_loop}
rap   ap1 ap2 1k
cap   ap2 0 {1/(6.283185307*1e3*p_loop)}
ebp   ap3 0 ap2 0 1
rop   ap3 ota_p 1k
rlp   outp 0 1meg
ean   an1 0 outn 0 {-a_loop}
ran   an1 an2 1k
can   an2 0 {1/(6.283185307*1e3*p_loop)}
ebn   an3 0 an2 0 1
ron   an3 ota_n 1k
rln   outn 0 1meg
vzp   outp ota_p dc 0 ac 0
vzn   outn ota_n dc 0 ac 0
izp   0 outp dc 0 ac 0
izn   0 outn dc 0 ac 0

* ---------------------------------------------------------------- boosters
ebp1  bp1 0 gatep 0 {-a_p}
rbp1  bp1 bp2 1k
cbp1  bp2 0 {1/(6.283185307*1e3*p1_p)}
ebp2  bp3 0 bp2 0 1
rbp2  bp3 bp4 1k
cbp2  bp4 0 {1/(6.283185307*1e3*p2_p)}
ebp3  bp5 0 bp4 0 1
rbp3  bp5 boostp 1k
rlgp  gatep 0 1meg
ebn1  bn1 0 gaten 0 {-a_n}
rbn1  bn1 bn2 1k
cbn1  bn2 0 {1/(6.283185307*1e3*p1_n)}
ebn2  bn3 0 bn2 0 1
rbn2  bn3 bn4 1k
cbn2  bn4 0 {1/(6.283185307*1e3*p2_n)}
ebn3  bn5 0 bn4 0 1
rbn3  bn5 boostn 1k
rlgn  gaten 0 1meg
vbkp  gatep boostp dc 0 ac 0
vbkn  gaten boostn dc 0 ac 0
ibkp  0 gatep dc 0 ac 0
ibkn  0 gaten dc 0 ac 0
