// Each inverter of y2 is its own module, because opt_expr folds ~~a into a
// wire even when the net between them is kept.
module inverter (a, y);
  input a;
  output y;
  assign y = ~a;
endmodule

module top (a, y1, y2);
  input a;
  output y1, y2;
  (* keep *) wire middle;

  assign y1 = ~a;
  inverter first (.a(a), .y(middle));
  inverter second (.a(middle), .y(y2));
endmodule
