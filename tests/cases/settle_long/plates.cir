* synthetic ADC plates with known drift for the long-phase bench's measurement
* ============================================================================
* plates.cir                  plate voltages of known value at the read times
* ============================================================================
* The reads fall 1 us and 19.98 us after the falling CLK edges at 3.001 us and
* 24.001 us.  The test replaces the four levels.  The bottom plates sit at
* 0.1 V, which the measurement must take off.

.param edge0 = 1.0002 final0 = 1.0 edge1 = -1.0 final1 = -1.0001

vap   adcp     0 pwl(0 0.1 3.5u 0.1 3.6u {0.1+edge0/2} 10u {0.1+edge0/2} 11u {0.1+final0/2}
+     24u {0.1+final0/2} 24.5u {0.1+edge1/2} 30u {0.1+edge1/2} 31u {0.1+final1/2})
van   adcn     0 pwl(0 0.1 3.5u 0.1 3.6u {0.1-edge0/2} 10u {0.1-edge0/2} 11u {0.1-final0/2}
+     24u {0.1-final0/2} 24.5u {0.1-edge1/2} 30u {0.1-edge1/2} 31u {0.1-final1/2})
vbp   adcp_bot 0 dc 0.1
vbn   adcn_bot 0 dc 0.1
rop   outp     0 1k
ron   outn     0 1k

.tran 2n 44.0u 0 5n
