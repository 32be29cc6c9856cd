// krias_ctrl function testbench

`timescale 1ns / 1ps

module krias_ctrl_tb;

  localparam logic [3:0] DEFAULT_CODE = 4'b1000;
  localparam time SETTLE = 5ns;

  logic       en;
  logic [3:0] trim;
  wire        en_a;
  wire        en_b;
  wire  [3:0] sel;
  wire  [3:0] selb;

  int checks = 0;
  int failures = 0;

  krias_ctrl dut (
      .en  (en),
      .trim(trim),
      .en_a(en_a),
      .en_b(en_b),
      .sel (sel),
      .selb(selb)
  );

  // reference model
  function automatic logic [9:0] expected(logic enable, logic [3:0] code);
    if (enable === 1'b1) return {2'b10, code, ~code};
    if (enable === 1'b0) return {2'b01, DEFAULT_CODE, ~DEFAULT_CODE};
    return 'x;
  endfunction

  // compare all ten outputs with the model
  task automatic check(string step);
    logic [9:0] want;
    logic [9:0] got;
    want = expected(en, trim);
    got  = {en_a, en_b, sel, selb};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL at %0t, %s: en=%b trim=%b gives en_a=%b en_b=%b sel=%b selb=%b, expected en_a=%b en_b=%b sel=%b selb=%b",
               $time, step, en, trim, got[9], got[8], got[7:4], got[3:0], want[9], want[8], want[7:4], want[3:0]);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    en   = 1'b0;
    trim = DEFAULT_CODE;

    // every EN and TRIM combination
    $display("krias_ctrl_tb: every EN and TRIM combination");
    for (int enable = 0; enable < 2; enable++) begin
      for (int code = 0; code < 16; code++) begin
        en   = enable[0];
        trim = code[3:0];
        #SETTLE check($sformatf("combination en=%0d trim=%0d", enable, code));
      end
    end

    // EN rising and falling at each code
    $display("krias_ctrl_tb: EN rising and falling at each code");
    for (int code = 0; code < 16; code++) begin
      en   = 1'b0;
      trim = code[3:0];
      #SETTLE check($sformatf("before EN rises, trim=%0d", code));
      en = 1'b1;
      #SETTLE check($sformatf("after EN rises, trim=%0d", code));
      en = 1'b0;
      #SETTLE check($sformatf("after EN falls, trim=%0d", code));
    end

    // EN toggling while TRIM changes
    // The three cases move TRIM in the same time step as EN, 1 ns before it
    // and 1 ns after it, and the codes step by 7 to reach all 16 in turn.
    $display("krias_ctrl_tb: EN toggling while TRIM changes");
    for (int step = 0; step < 48; step++) begin
      logic [3:0] next;
      next = 4'((7 * step + 3) % 16);
      case (step % 3)
        0: begin
          en   = !en;
          trim = next;
        end
        1: begin
          trim = next;
          #1ns check($sformatf("toggle step %0d, TRIM moved", step));
          en = !en;
        end
        default: begin
          en = !en;
          #1ns check($sformatf("toggle step %0d, EN moved", step));
          trim = next;
        end
      endcase
      #1ns check($sformatf("toggle step %0d", step));
    end

    $display("krias_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
