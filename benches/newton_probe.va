// Prints five node voltages at every evaluation, that is at every Newton iteration.
`include "disciplines.vams"

module newton_probe(a, b, c, d, e, ref);
  inout a, b, c, d, e, ref;
  electrical a, b, c, d, e, ref;
  parameter real start = 0;
  parameter integer probe = 0;

  analog begin
    if ($abstime >= start)
      $display("ITERATE %d %.12e %.6e %.6e %.6e %.6e %.6e",
               probe, $abstime, V(a, ref), V(b, ref), V(c, ref), V(d, ref), V(e, ref));
    I(a, ref) <+ 0;
  end
endmodule
