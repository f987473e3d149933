// ---------------------------------------------------------------------------
// step_guard.va   time-step bound while a node crosses its trip region
// ---------------------------------------------------------------------------
// Bench element only: it carries no current. ngspice starts each Newton
// retry of an OSDI circuit from the last iterate of the rejected attempt, so
// a step that spans a trip (a slow node driving a chain of fast stages) can
// leave a latch flipped early or send the iteration to NaN. Bounding the
// step while the node lies between low and high times its supply keeps every
// attempt short there. With a period it also bounds the step for a window
// after each of two edges a period, for inputs whose edges it cannot see
// coming.
`include "disciplines.vams"

module step_guard(node, supply);
  inout node, supply;
  electrical node, supply;

  parameter real low   = 0.1 from [0:1];
  parameter real high  = 0.9 from [0:1];
  parameter real bound = 1e-9 from (0:inf);
  parameter real period = 0 from [0:inf);
  parameter real delay  = 0 from [0:inf);
  parameter real window = 0 from [0:inf);

  real phase, after;

  analog begin
    I(node) <+ 0.0 * V(node);
    I(supply) <+ 0.0 * V(supply);
    if (V(supply) > 0.5 && V(node) > low * V(supply) && V(node) < high * V(supply))
      $bound_step(bound);
    if (period > 0) begin
      phase = $abstime - period * floor($abstime / period);
      after = phase > 0.5 * period ? phase - period : phase;
      if (after > -bound && after < window)
        $bound_step(bound);
      after = phase - delay;
      if (after > -bound && after < window)
        $bound_step(bound);
    end
  end
endmodule
