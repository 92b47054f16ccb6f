`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, most significant bit first
module lunboost_seq_cosim (
  input  wire [5:0] inputs,
  output wire [3:0] outputs
);

  lunboost_seq sequencer (
    .clk(inputs[5]),
    .rst_n(inputs[4]),
    .enable(inputs[3]),
    .discharge(inputs[2]),
    .fire(inputs[1]),
    .idle(inputs[0]),
    .pump_en(outputs[3]),
    .pump_dis(outputs[2]),
    .ready(outputs[1]),
    .discharging(outputs[0])
  );

endmodule
