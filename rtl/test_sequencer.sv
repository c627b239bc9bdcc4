// ----------------------------------------------------------------------------
// test_sequencer.sv    Amplitude test sequencer of the transmitter
// ----------------------------------------------------------------------------

// Icarus inside ngspice (d_cosim) needs a timescale on the module
`timescale 1ns / 1ps

module test_sequencer #(
  parameter int WAIT = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hold,
  input  logic [1:0] hold_step,
  input  logic [3:0] top_amp,
  input  logic       cmp_out,
  output logic       data,
  output logic [3:0] amp,
  output logic       cmp_clk,
  output logic       pass_out,
  output logic       pass_valid
);

  localparam int TICK_BITS = $clog2(WAIT + 1);
  localparam logic [TICK_BITS-1:0] LAST_TICK = TICK_BITS'(WAIT);

  typedef enum logic [1:0] {IDLE, PASS, SHIFT, HOLD} mode_t;

  mode_t                mode;
  logic [1:0]           step;
  logic [TICK_BITS-1:0] tick;
  logic [2:0]           bits;
  logic [1:0]           shifted;
  logic                 start_seen;
  logic                 strobe_toggle;
  logic                 strobe_copy;

  logic                 strobe;
  logic                 start_edge;
  logic                 code_data;
  logic [3:0]           code_amp;

  assign strobe     = (mode == PASS || mode == HOLD) && tick == LAST_TICK;
  assign start_edge = start && !start_seen;

  // --------------------------------------------------------------------------
  // Codes of the three steps
  // --------------------------------------------------------------------------

  always_comb begin
    code_data = 1'b0;
    code_amp  = 4'b0000;
    if (mode == PASS || mode == HOLD) begin
      case (step)
        2'd0:    begin code_data = 1'b0; code_amp = 4'b0111; end
        2'd1:    begin code_data = 1'b1; code_amp = 4'b0111; end
        default: begin code_data = 1'b1; code_amp = top_amp; end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Pass, shift and hold control
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= IDLE;
      step       <= 2'd0;
      tick       <= '0;
      bits       <= 3'b000;
      shifted    <= 2'd0;
      start_seen <= 1'b0;
      pass_out   <= 1'b0;
      pass_valid <= 1'b0;
    end else begin
      start_seen <= start;
      pass_out   <= 1'b0;
      pass_valid <= 1'b0;

      case (mode)
        IDLE: begin
          step <= hold ? hold_step : 2'd0;
          tick <= '0;
          if (hold)
            mode <= HOLD;
          else if (start_edge)
            mode <= PASS;
        end

        PASS: begin
          if (strobe) begin
            bits <= {cmp_out, bits[2:1]};
            tick <= '0;
            if (step == 2'd2) begin
              mode    <= SHIFT;
              shifted <= 2'd0;
            end else begin
              step <= step + 2'd1;
            end
          end else begin
            tick <= tick + 1'b1;
          end
        end

        SHIFT: begin
          pass_out   <= bits[0];
          pass_valid <= 1'b1;
          bits       <= bits >> 1;
          shifted    <= shifted + 2'd1;
          if (shifted == 2'd2)
            mode <= IDLE;
        end

        HOLD: begin
          if (strobe) begin
            pass_out   <= cmp_out;
            pass_valid <= 1'b1;
          end
          if (!hold) begin
            mode <= IDLE;
          end else if (hold_step != step) begin
            step <= hold_step;
            tick <= '0;
          end else if (!strobe) begin
            tick <= tick + 1'b1;
          end
        end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Codes and strobe on the falling edge
  // --------------------------------------------------------------------------

  // DATA and AMP change while CLK is low, away from the pulse that starts on
  // the rising edge. CMP_CLK is the XOR of a toggle on the falling edge and
  // its copy on the next rising edge, a glitch-free strobe from the CLK fall
  // to the next CLK rise, after the period's pulse and detector window.

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data          <= 1'b0;
      amp           <= 4'b0000;
      strobe_toggle <= 1'b0;
    end else begin
      data          <= code_data;
      amp           <= code_amp;
      strobe_toggle <= strobe_toggle ^ strobe;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe_copy <= 1'b0;
    else
      strobe_copy <= strobe_toggle;
  end

  assign cmp_clk = strobe_toggle ^ strobe_copy;

endmodule
