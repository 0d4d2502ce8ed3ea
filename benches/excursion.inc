* ============================================================================
* excursion.inc               clock generator node extremes, for excursion.py
* ============================================================================
* Read inside a .control section after the run.  Each node's vector is
* unset first, so a node that the run did not save prints an empty line
* and fails the excursion figure instead of repeating the last value.

let vdd_low = vecmin(v(vdd))
let vdd_high = vecmax(v(vdd))
echo "clkgen_vdd $&vdd_low $&vdd_high"

foreach node $clkgen_nodes
  unlet node_low node_high
  let node_low = vecmin(v($node))
  let node_high = vecmax(v($node))
  echo "clkgen_node $node $&node_low $&node_high"
end
