// ----------------------------------------------------------------------------
// ravask_cal.sv    start-up trim search of the ravask comparator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ravask_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic       settle,
  output logic       clamp,
  output logic       hold,
  output logic       inject,
  output logic       valid,
  output logic [4:0] trim
);

  // ------------------------------------------------------------------------
  // Sequence lengths, in clock cycles
  // ------------------------------------------------------------------------

  localparam int SettleCycles = 16;
  localparam int TrialCycles  = 8;
  localparam int WaitCycles   = 10;

  // trial phases
  localparam logic [2:0] PhaseStep   = 3'd1;
  localparam logic [2:0] PhaseSample = 3'd7;

  typedef enum logic [2:0] {
    StateSettle,
    StateTrial,
    StateFinish,
    StateWait,
    StateDone
  } state_t;

  // ------------------------------------------------------------------------
  // Reset and input synchronisers
  // ------------------------------------------------------------------------

  logic reset_meta, reset_n;
  logic comp_meta, comp_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      comp_meta <= 1'b1;
      comp_sync <= 1'b1;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  // ------------------------------------------------------------------------
  // Search
  // ------------------------------------------------------------------------

  state_t     state;
  logic [4:0] count;
  logic [2:0] phase;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= StateSettle;
      count     <= '0;
      phase     <= '0;
      bit_index <= 3'd4;
      trim      <= 5'b10000;
      settle    <= 1'b1;
      clamp     <= 1'b1;
      hold      <= 1'b1;
      inject    <= 1'b0;
      valid     <= 1'b0;
    end else begin
      case (state)

        StateSettle: begin
          count <= count + 5'd1;
          if (count == 5'(SettleCycles - 1)) begin
            state  <= StateTrial;
            phase  <= '0;
            clamp  <= 1'b0;
            settle <= 1'b0;
          end
        end

        // Phase 0 holds the trial code with held free, 1 to 6 step held
        // and 7 returns it to V_m. comp is read four cycles into the step,
        // because the drawn comparator takes up to 0.8 us on a small
        // overdrive and held does not decay.
        StateTrial: begin
          phase <= phase + 3'd1;
          if (phase + 3'd1 == PhaseStep) inject <= 1'b1;

          if (phase + 3'd1 == PhaseSample) begin
            inject <= 1'b0;
            settle <= 1'b1;
            if (!comp_sync) trim[bit_index] <= 1'b0;
          end

          if (phase == 3'(TrialCycles - 1)) begin
            phase  <= '0;
            settle <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= StateFinish;
            end else begin
              bit_index            <= bit_index - 3'd1;
              trim[bit_index - 1]  <= 1'b1;
            end
          end
        end

        // The search ends on the highest code that held, so the next code
        // up is the lowest that trips. Code 0 was never tried, so when every
        // trial tripped it gets a trial of its own and stays if it trips.
        StateFinish: begin
          if (trim != 5'd0 && phase == 3'd0) begin
            if (trim != 5'd31) trim <= trim + 5'd1;
            state <= StateWait;
            count <= '0;
            settle <= 1'b1;
          end else begin
            phase <= phase + 3'd1;
            if (phase + 3'd1 == PhaseStep) inject <= 1'b1;

            if (phase + 3'd1 == PhaseSample) begin
              inject <= 1'b0;
              settle <= 1'b1;
              if (comp_sync) trim <= 5'd1;
            end

            if (phase == 3'(TrialCycles - 1)) begin
              state <= StateWait;
              count <= '0;
            end
          end
        end

        StateWait: begin
          count <= count + 5'd1;
          if (count == 5'(WaitCycles - 1)) begin
            state  <= StateDone;
            hold   <= 1'b0;
            settle <= 1'b0;
            valid  <= 1'b1;
          end
        end

        default: ;

      endcase
    end
  end

endmodule
