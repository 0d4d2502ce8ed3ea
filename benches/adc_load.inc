* ============================================================================
* adc_load.inc                ADC sampling switch and 1 pF on each output
* ============================================================================

* The ADC's switch is a kit transmission gate that tracks while TRACK is high
* and holds 1 pF of cap_cmim (25.8 um square) on each output.
xadcnp outp track  adcp 0   sg13_hv_nmos w=10u l=0.45u
xadcpp outp trackb adcp vdd sg13_hv_pmos w=20u l=0.40u
xadccp adcp 0 cap_cmim w=25.8u l=25.8u
xadcnn outn track  adcn 0   sg13_hv_nmos w=10u l=0.45u
xadcpn outn trackb adcn vdd sg13_hv_pmos w=20u l=0.40u
xadccn adcn 0 cap_cmim w=25.8u l=25.8u
