// Reset test of restria_search: unknown inputs with en low, then known inputs
`timescale 1ns / 1ps

module restria_search_reset_tb;

  localparam real REFCLK_HALF_NS = 30.548;
  localparam real PCLK_HALF_NS = 2.54;
  localparam int RUN_CYCLES = 400;

  logic refclk = 1'bx;
  logic en = 1'bx;
  logic auto = 1'bx;
  logic [3:0] code_pins = 4'bxxxx;
  logic pclk = 1'bx;
  wire [3:0] code;
  wire locked;
  logic clocks_known = 1'b0;

  restria_search dut (
    .refclk(refclk), .en(en), .auto(auto), .code_pins(code_pins), .pclk(pclk),
    .code(code), .locked(locked)
  );

  always #(REFCLK_HALF_NS) if (clocks_known) refclk = ~refclk;
  always #(PCLK_HALF_NS) if (clocks_known) pclk = ~pclk;

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check_outputs(input string when);
    checks++;
    if ((^{code, locked}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("# unknown outputs %b %b %s at %0t", code, locked, when, $time);
    end
  endtask

  initial begin
    // unknown everywhere, en low after a while
    #20 en = 1'b0;
    repeat (40) begin
      #5 check_outputs("with en low");
      refclk = 1'bx;
      pclk = 1'bx;
      #5 check_outputs("with en low");
      refclk = 1'b1;
      pclk = 1'b0;
      #5 check_outputs("with en low");
      refclk = 1'b0;
      pclk = 1'b1;
    end

    // known inputs, en high
    refclk = 1'b0;
    pclk = 1'b0;
    auto = 1'b1;
    code_pins = 4'd5;
    clocks_known = 1'b1;
    #100 en = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge refclk);
      check_outputs("with en high");
    end
    auto = 1'b0;
    repeat (RUN_CYCLES / 4) begin
      @(negedge refclk);
      check_outputs("with auto low");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("timeout = 0");
    $finish(0);
  end

endmodule
