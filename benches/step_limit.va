// Time step limit

`include "disciplines.vams"

module step_limit(window);
  inout window;
  electrical window;

  parameter real inside = 4e-12;
  parameter real outside = 100e-12;

  analog begin
    // Bound the step inside the windows
    if (V(window) > 0.5)
      $bound_step(inside);
    else
      $bound_step(outside);

    // A teraohm, so the node is not left without a branch
    I(window) <+ V(window) * 1e-12;
  end
endmodule
