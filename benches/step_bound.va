// Time step bound from a node

`include "disciplines.vams"

module step_bound(bound);
  inout bound;
  electrical bound;

  analog begin
    // Bound the step to the node's voltage, read in ps
    $bound_step(V(bound) * 1e-12);

    // A teraohm, so the node is not left without a branch
    I(bound) <+ V(bound) * 1e-12;
  end
endmodule
