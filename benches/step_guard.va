// ---------------------------------------------------------------------------
// step_guard.va   time-step bound while a node crosses its trip region
// ---------------------------------------------------------------------------
// Bench element only: it carries no current. ngspice starts each Newton
// retry of an OSDI circuit from the last iterate of the rejected attempt, so
// a step that spans a trip (a slow node driving a chain of fast stages) can
// leave a latch flipped early or send the iteration to NaN. Bounding the
// step while the node lies between low and high times its supply keeps every
// attempt short there.
`include "disciplines.vams"

module step_guard(node, supply);
  inout node, supply;
  electrical node, supply;

  parameter real low   = 0.1 from [0:1];
  parameter real high  = 0.9 from [0:1];
  parameter real bound = 1e-9 from (0:inf);

  analog begin
    I(node) <+ 0.0 * V(node);
    I(supply) <+ 0.0 * V(supply);
    if (V(supply) > 0.5 && V(node) > low * V(supply) && V(node) < high * V(supply))
      $bound_step(bound);
  end
endmodule
