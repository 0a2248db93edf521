module w (input logic a, input logic b, output logic y);
  logic spare;
  assign y = a;
endmodule
