// KRIAS enable and trim select

module krias_ctrl (
    input  logic       en,
    input  logic [3:0] trim,
    output logic       en_a,
    output logic       en_b,
    output logic [3:0] sel,
    output logic [3:0] selb
);

  localparam logic [3:0] DEFAULT_CODE = 4'b1000;

  // enable, both senses
  assign en_a = en;
  assign en_b = ~en;

  // tap select, held at the default code while disabled
  assign sel  = en ? trim : DEFAULT_CODE;
  assign selb = ~sel;

endmodule
