`timescale 1ns / 1ps

// bit order: clk, rst_n, start, amplitude, pulses, period from the top down
module sequencer_cosim (
    input  logic [23:0] din,
    output logic [7:0]  dout
);

  sequencer core (
      .clk      (din[23]),
      .rst_n    (din[22]),
      .start    (din[21]),
      .amplitude(din[20:16]),
      .pulses   (din[15:8]),
      .period   (din[7:0]),
      .dac_code (dout[7:3]),
      .inject   (dout[2]),
      .test_en  (dout[1]),
      .busy     (dout[0])
  );

endmodule
