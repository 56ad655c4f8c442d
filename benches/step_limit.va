// Step limit from a given time
`include "disciplines.vams"

module step_limit(a);
  inout a;
  electrical a;
  parameter real early_stop = 0 from [0:inf);
  parameter real early_limit = 1 from (0:inf);
  parameter real start = 0 from [0:inf);
  parameter real limit = 1 from (0:inf);

  analog begin
    I(a) <+ 0;
    if ($abstime < early_stop)
      $bound_step(early_limit);
    if ($abstime >= start)
      $bound_step(limit);
  end
endmodule
