# segrid

segrid is a fully differential switched-capacitor programmable-gain amplifier
for the coulomb-counting current-sense channel of a battery power-management
chip. It amplifies the voltage across a low-side shunt by 4 or 16, selected by
the GAIN pin, and drives the 1 pF sampling capacitor of the channel's ADC on
each output. It is built on the IHP SG13G2 sg13_hv devices and runs from
3.0 V to 3.6 V over -40 C to 85 C with a 500 kHz clock and a 10 uA reference
current.

The gain is a ratio of cap_cmim units: 16 sampling units per side against one
(x16) or four (x4) feedback units. The units are placed by a declarative grid
template in a dispersed common-centroid pattern, and the routing capacitance of
every logical capacitor is estimated from the same template and carried into
the array's netlist as its wire load.

## 1 Block diagram

The five blocks and their signals are shown below.

```
           CLK  GAIN                         IREF
            |    |                            |
     +------v----v------+              +------v------+
     |  segrid_clkgen   |              | segrid_bias |--- VBP VBPC VBN VBNC VBCM
     | phases, range FF |              |  from IREF  |--- VICM VOCM
     +--+-----+---------+              +------+------+
        |     | P1 P1D P2 X4 X4B and complements
        |  +--v-------------+  SP SN   +------v------+  OUTP --> ADC 1 pF
  TRACK |  |  segrid_array  |--------->| segrid_ota  |  OUTN --> ADC 1 pF
  <-----+  | CS CF, TG      |<---------+      ^      |
           | sampling, range|  OUTP OUTN      | CMFB |
   INP --->|                |          +------+------+
   INN --->+----------------+          | segrid_cmfb |
                                       +-------------+
```

RESULTS_PLACEHOLDER
