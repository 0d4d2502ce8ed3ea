* ============================================================================
* nodes_fixture.inc           bench instance for the small hierarchy
* ============================================================================
rclk clk_src clk 100
xdut vdd 0 clk track segrid
