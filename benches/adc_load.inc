* ============================================================================
* adc_load.inc                ADC bottom-plate sampling input, 1 pF a side
* ============================================================================

* The ADC samples on the bottom plate of its 1 pF.  Its own inverters square
* TRACK and open the bottom-plate NMOS first, so the charge on each capacitor
* is fixed before anything else in the ADC moves.  The top-plate gate opens
* four inverter delays later, once the bottom-plate gates are at VSS, and its
* charge then moves the floating plates together.  The charge held is
* v(adcp) - v(adcp_bot).

* ---------------------------------------------------------------- sampling capacitors
xadccp   adcp      adcp_bot                      cap_cmim      w=25.8u l=25.8u
xadccn   adcn      adcn_bot                      cap_cmim      w=25.8u l=25.8u

* ---------------------------------------------------------------- bottom-plate switches
xadcbp   adcp_bot  adc_bot   0         0         sg13_hv_nmos  w=5u l=0.45u   $ 0.4 ns with 1 pF
xadcbn   adcn_bot  adc_bot   0         0         sg13_hv_nmos  w=5u l=0.45u   $ 0.4 ns with 1 pF

* ---------------------------------------------------------------- top-plate gates
* The top-plate gate's channel charge lands on the floating plates, whose
* only path to ground is the junctions, so a larger gate pulls the bottom
* plate far enough below VSS to turn its switch back on.
xadcnp   outp      adc_top   adcp      0         sg13_hv_nmos  w=2u l=0.45u   $ 1 ns with 1 pF, small kick
xadcpp   outp      adc_topb  adcp      vdd       sg13_hv_pmos  w=4u l=0.40u   $ 1 ns with 1 pF, small kick
xadcnn   outn      adc_top   adcn      0         sg13_hv_nmos  w=2u l=0.45u   $ 1 ns with 1 pF, small kick
xadcpn   outn      adc_topb  adcn      vdd       sg13_hv_pmos  w=4u l=0.40u   $ 1 ns with 1 pF, small kick

* ---------------------------------------------------------------- switch sequence
xadcsn0  adc_trkb  track     0         0         sg13_hv_nmos  w=1u l=0.45u
xadcsp0  adc_trkb  track     vdd       vdd       sg13_hv_pmos  w=2u l=0.40u
xadcsn1  adc_bot   adc_trkb  0         0         sg13_hv_nmos  w=2u l=0.45u
xadcsp1  adc_bot   adc_trkb  vdd       vdd       sg13_hv_pmos  w=4u l=0.40u
xadcsn2  adc_wait  adc_bot   0         0         sg13_hv_nmos  w=0.6u l=0.45u
xadcsp2  adc_wait  adc_bot   vdd       vdd       sg13_hv_pmos  w=1.2u l=0.40u
xadcsn3  adc_waitb adc_wait  0         0         sg13_hv_nmos  w=0.6u l=0.45u
xadcsp3  adc_waitb adc_wait  vdd       vdd       sg13_hv_pmos  w=1.2u l=0.40u
xadcsn4  adc_topb  adc_waitb 0         0         sg13_hv_nmos  w=0.6u l=0.45u  $ small, slower edge, less kick
xadcsp4  adc_topb  adc_waitb vdd       vdd       sg13_hv_pmos  w=1.2u l=0.40u  $ small, slower edge, less kick
xadcsn5  adc_top   adc_topb  0         0         sg13_hv_nmos  w=0.6u l=0.45u  $ small, slower edge, less kick
xadcsp5  adc_top   adc_topb  vdd       vdd       sg13_hv_pmos  w=1.2u l=0.40u  $ small, slower edge, less kick

* ---------------------------------------------------------------- pin loads
* The ADC's track lines make up the 0.15 pF of each pin.
xadctr   track     0                             cparasitic    c=145f
xadctb   trackb    0                             cparasitic    c=150f
