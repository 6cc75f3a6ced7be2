// restria_search with the simulation parameters, as one input and one output vector for d_cosim
//
// | Bit | Net | In the d_cosim node list |
// |---|---|---|
// | inputs[7] | refclk | first |
// | inputs[6] | en | second |
// | inputs[5] | auto | third |
// | inputs[4:1] | code_pins[3:0] | fourth (code_pins[3]) to seventh (code_pins[0]) |
// | inputs[0] | pclk | eighth |
// | outputs[4:1] | code[3:0] | first (code[3]) to fourth (code[0]) |
// | outputs[0] | locked | fifth |
`timescale 1ns / 1ps

module restria_search_cosim (
  input  logic [7:0] inputs,
  output logic [4:0] outputs
);

  // Simulation parameters
  // The whole-circuit run needs a window of about 200 ns (about 40 counts) to tell a locking
  // code from a neighbour outside its band. With refclk at 78.75 MHz, 16 cycles make 203 ns, over
  // which 4.725 GHz / 24 gives exactly 40 counts. One count is then 2.5% and the tolerance is one
  // count, so a neighbour whose mean frequency differs by about 5% reads out of tolerance.
  localparam int WINDOW = 16;
  localparam int TARGET = 40;
  localparam int TOLERANCE = 1;

  // 102 ns after a code step. At ss_1v62_m40C the ring comes within 1% of its new frequency
  // 90 to 100 ns after a step to a code outside the band, so this wait is not shortened.
  localparam int SETTLE = 8;

  // 216 ns after en, for pgate to settle (168 ns at worst) and the ring to lock (40 ns more).
  // The reset release adds one or two cycles on top.
  localparam int START = 17;

  restria_search #(
    .WINDOW(WINDOW), .TARGET(TARGET), .TOLERANCE(TOLERANCE), .SETTLE(SETTLE), .START(START),
    .COUNT_BITS(8)
  ) search (
    .refclk(inputs[7]), .en(inputs[6]), .auto(inputs[5]), .code_pins(inputs[4:1]), .pclk(inputs[0]),
    .code(outputs[4:1]), .locked(outputs[0])
  );

endmodule
