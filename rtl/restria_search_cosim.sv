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
  // count, so a neighbour whose mean frequency differs by about 5% reads out of tolerance. A code
  // step waits 102 ns and the first window after en 406 ns (the start-up window), which keeps
  // the run near 2 us.
  localparam int WINDOW = 16;
  localparam int TARGET = 40;
  localparam int TOLERANCE = 1;
  localparam int SETTLE = 8;
  localparam int START = 32;

  restria_search #(
    .WINDOW(WINDOW), .TARGET(TARGET), .TOLERANCE(TOLERANCE), .SETTLE(SETTLE), .START(START),
    .COUNT_BITS(8)
  ) search (
    .refclk(inputs[7]), .en(inputs[6]), .auto(inputs[5]), .code_pins(inputs[4:1]), .pclk(inputs[0]),
    .code(outputs[4:1]), .locked(outputs[0])
  );

endmodule
