`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] amplitude,
    input  logic [7:0] pulses,
    input  logic [7:0] period,
    output logic [4:0] dac_code,
    output logic       inject,
    output logic       test_en,
    output logic       busy
);

  typedef enum logic [2:0] {
    IDLE,
    LEAD,
    HIGH,
    LOW,
    TAIL
  } state_t;

  state_t      state;
  logic [11:0] count;
  logic [7:0]  remaining;
  logic [7:0]  step_period;

  // a period below 2 lets a step ride on the previous return pulse
  logic [7:0]  period_clamped;
  logic [11:0] half_cycles;
  logic [11:0] full_cycles;

  assign period_clamped = (period < 8'd2) ? 8'd2 : period;
  assign half_cycles    = {1'b0, step_period, 3'b000};
  assign full_cycles    = {step_period, 4'b0000};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      remaining   <= '0;
      step_period <= '0;
      dac_code    <= '0;
      inject      <= 1'b0;
      test_en     <= 1'b0;
      busy        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start && pulses != 8'd0) begin
            dac_code    <= amplitude;
            remaining   <= pulses;
            step_period <= period_clamped;
            test_en     <= 1'b1;
            busy        <= 1'b1;
            count       <= 12'd15;
            state       <= LEAD;
          end
        end

        LEAD: begin
          if (count == 12'd0) begin
            inject <= 1'b1;
            count  <= half_cycles - 12'd1;
            state  <= HIGH;
          end else begin
            count <= count - 12'd1;
          end
        end

        HIGH: begin
          if (count == 12'd0) begin
            inject    <= 1'b0;
            remaining <= remaining - 8'd1;
            count     <= half_cycles - 12'd1;
            state     <= LOW;
          end else begin
            count <= count - 12'd1;
          end
        end

        LOW: begin
          if (count != 12'd0) begin
            count <= count - 12'd1;
          end else if (remaining == 8'd0) begin
            count <= full_cycles - 12'd1;
            state <= TAIL;
          end else begin
            inject <= 1'b1;
            count  <= half_cycles - 12'd1;
            state  <= HIGH;
          end
        end

        TAIL: begin
          if (count == 12'd0) begin
            dac_code <= '0;
            test_en  <= 1'b0;
            busy     <= 1'b0;
            state    <= IDLE;
          end else begin
            count <= count - 12'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
