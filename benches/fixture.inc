* ============================================================================
* fixture.inc                 segrid sources, loads and device under test
* ============================================================================
* The deck defines vdd, vdd_ref, clk_src, gain1_src, gain0_src, chop_src, inp_src
* and inn_src.

* ---------------------------------------------------------------- source impedances
rclk    clk_src   clk    100
rgain1  gain1_src gain1  100
rgain0  gain0_src gain0  100
rchop   chop_src  chop   100
rinp    inp_src   inp    50
rinn    inn_src   inn    50

* ---------------------------------------------------------------- pin loads
* Pad and route of each logic pin, which also keeps the 100 ohm source from
* driving a bare gate.
xpclk   clk   0 cparasitic c=200f
xpgain1 gain1 0 cparasitic c=200f
xpgain0 gain0 0 cparasitic c=200f
xpchop  chop  0 cparasitic c=200f

* ---------------------------------------------------------------- reference current
iref   vdd_ref  iref  10u
rref   vdd_ref  iref  10meg

* ---------------------------------------------------------------- device under test
xdut   vdd 0 inp inn outp outn clk gain1 gain0 chop iref track trackb segrid

.include benches/adc_load.inc
