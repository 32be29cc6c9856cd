// krias_ctrl reset testbench

`timescale 1ns / 1ps

module krias_ctrl_reset_tb;

  localparam logic [3:0] DEFAULT_CODE = 4'b1000;
  localparam logic [9:0] DISABLED = {2'b01, DEFAULT_CODE, ~DEFAULT_CODE};
  localparam time SETTLE = 5ns;

  logic       en;
  logic [3:0] trim;
  wire        en_a;
  wire        en_b;
  wire  [3:0] sel;
  wire  [3:0] selb;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  krias_ctrl dut (
      .en  (en),
      .trim(trim),
      .en_a(en_a),
      .en_b(en_b),
      .sel (sel),
      .selb(selb)
  );

  // count unknown bits, then compare the known ones
  task automatic check(string step, logic [9:0] want);
    logic [9:0] got;
    int unknown;
    int wrong;
    got = {en_a, en_b, sel, selb};
    unknown = 0;
    wrong = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if (got[bit_index] !== 1'b0 && got[bit_index] !== 1'b1) unknown++;
      else if (got[bit_index] !== want[bit_index]) wrong++;
    end
    checks++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("UNKNOWN at %0t, %s: %0d outputs unknown, en=%b trim=%b gives en_a=%b en_b=%b sel=%b selb=%b",
               $time, step, unknown, en, trim, got[9], got[8], got[7:4], got[3:0]);
    end
    if (wrong > 0) begin
      failures++;
      $display("FAIL at %0t, %s: en=%b trim=%b gives en_a=%b en_b=%b sel=%b selb=%b, expected en_a=%b en_b=%b sel=%b selb=%b",
               $time, step, en, trim, got[9], got[8], got[7:4], got[3:0], want[9], want[8], want[7:4], want[3:0]);
    end
  endtask

  // EN falls with TRIM going unknown at an offset
  task automatic fall(string step, logic [3:0] code, logic [3:0] unknown_code, time offset);
    en   = 1'b1;
    trim = code;
    #SETTLE check($sformatf("enabled before %s", step), {2'b10, code, ~code});
    if (offset == 0) begin
      en   = 1'b0;
      trim = unknown_code;
    end else begin
      en = 1'b0;
      #offset trim = unknown_code;
    end
    #SETTLE check(step, DISABLED);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up with EN low and TRIM never driven
    $display("krias_ctrl_reset_tb: power-up with TRIM unknown");
    en = 1'b0;
    #SETTLE check("power-up, trim=xxxx", DISABLED);
    trim = 4'bzzzz;
    #SETTLE check("power-up, trim=zzzz", DISABLED);
    trim = 4'bxz10;
    #SETTLE check("power-up, trim=xz10", DISABLED);
    trim = 4'b01zx;
    #SETTLE check("power-up, trim=01zx", DISABLED);

    // TRIM moving between known and unknown while disabled
    $display("krias_ctrl_reset_tb: TRIM moving while disabled");
    for (int code = 0; code < 16; code++) begin
      trim = code[3:0];
      #SETTLE check($sformatf("disabled, trim=%0d", code), DISABLED);
      trim = (code % 2) ? 4'bxxxx : 4'bzzzz;
      #SETTLE check($sformatf("disabled, trim=%b after %0d", trim, code), DISABLED);
    end

    // EN falling as TRIM goes unknown
    $display("krias_ctrl_reset_tb: EN falling as TRIM goes unknown");
    fall("EN fall, trim to xxxx in the same step", 4'b0101, 4'bxxxx, 0);
    fall("EN fall, trim to zzzz in the same step", 4'b1010, 4'bzzzz, 0);
    fall("EN fall, trim to xxxx 1 ns later", 4'b1111, 4'bxxxx, 1ns);
    fall("EN fall, trim to zzzz 1 ns later", 4'b0000, 4'bzzzz, 1ns);
    fall("EN fall, trim to x0z1 1 ns later", 4'b0111, 4'bx0z1, 1ns);

    $display("krias_ctrl_reset_tb: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknown_outputs);
    $finish(0);
  end

endmodule
