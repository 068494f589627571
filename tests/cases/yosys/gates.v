// Inverter chain, buffer, NAND and NOR for the abc mapping tests

// The chain's stages are kept as modules until abc has mapped them, because
// synth would fold three inverters into one.
(* keep_hierarchy *)
module inverter (a, y);
  input a;
  output y;
  assign y = ~a;
endmodule

module gates (a, b, c, d, y_chain, y_buf, y_nand, y_nor);
  input a, b, c, d;
  output y_chain, y_buf, y_nand, y_nor;
  wire first, second;

  inverter stage1 (.a(a), .y(first));
  inverter stage2 (.a(first), .y(second));
  inverter stage3 (.a(second), .y(y_chain));

  // synth leaves a buffer as a plain wire, so only its function is checked
  assign y_buf = b;
  assign y_nand = ~(c & d);
  assign y_nor = ~(c | d);
endmodule
