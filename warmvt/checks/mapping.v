// Inverting and buffering logic for the mapping check
module mapping_design (a, b, c, clock, ya, yb, yc, clock_a, clock_b);
  input a, b, c, clock;
  output ya, yb, yc, clock_a, clock_b;
  wire clock_n = ~clock;

  assign ya = ~a;
  assign yb = ~b;
  assign yc = ~c;
  assign clock_a = clock_n;
  assign clock_b = clock_n;
endmodule
