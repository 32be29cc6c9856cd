// krias_ctrl with the enable senses swapped

module krias_ctrl (
    input  logic       en,
    input  logic [3:0] trim,
    output logic       en_a,
    output logic       en_b,
    output logic [3:0] sel,
    output logic [3:0] selb
);

  assign en_a = ~en;
  assign en_b = en;
  assign sel  = en ? trim : 4'b1000;
  assign selb = ~sel;

endmodule
