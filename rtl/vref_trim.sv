// Trim search and code hold for the shared-rail reference.

module vref_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim,       // rising edge requests a search
  input  logic       load,       // field mode: take code_in while high
  input  logic [4:0] code_in,
  input  logic       ready,      // core running, asynchronous
  input  logic       cmp,        // 1 when VTEST > selected tap
  output logic [5:0] set,        // tap index {code, half} into level shifters 1 to 6
  output logic [5:0] clr,
  output logic       clk_set,    // comparator clock, level shifter 7
  output logic       clk_clr,
  output logic       en_set,     // comparator enable, level shifter 8
  output logic       en_clr,
  output logic       cal_set,    // comparator inputs both on the tap, level shifter 9
  output logic       cal_clr,
  output logic [6:0] ofs_set,    // comparator offset trim, level shifters 10 to 16
  output logic [6:0] ofs_clr,
  output logic [4:0] code,
  output logic       done,
  output logic       range,
  output logic       valid,
  output logic [6:0] offset      // calibrated offset trim code
);

  // STATES
  typedef enum logic [1:0] {
    IDLE,
    CAL,        // offset trim code from the latch's own decisions, MSB first
    BITS,       // one trial per bit, MSB first
    EDGE        // one more compare at code 0 or code 31
  } state_t;

  state_t     state;
  logic [1:0] phase;       // 0 drive trial, 1 and 2 settle, 3 clock high
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [6:0] ofs_result;  // calibration bits decided so far
  logic [6:0] ofs_decided; // ofs_result with the bit under trial decided by the present CMP
  logic [6:0] ofs_code;    // code driven into the offset trim
  logic       calibrating; // CAL driven high
  logic [5:0] tap;         // index driven into the ladder tree
  logic       have_code;
  logic       pending;
  logic       ready_meta, ready_sync;
  logic       trim_meta, trim_sync, trim_q;
  logic       load_meta, load_sync;
  logic [4:0] code_meta, code_sync;
  logic       request;     // rising edge of the synchronised TRIM
  logic       searching;
  logic [4:0] last;
  logic       offset_end;  // calibration ended at trim code 0 or 127

  assign searching  = (state != IDLE);
  assign request    = trim_sync && !trim_q;
  assign offset_end = (offset == 7'd0) || (offset == 7'd127);

  // INPUT SYNCHRONISERS
  // CODE_IN must be steady while LOAD is high. It goes through the same two
  // stages as LOAD, so the code taken while load_sync is high is the one
  // that stood while LOAD was high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
      trim_meta  <= 1'b0;
      trim_sync  <= 1'b0;
      trim_q     <= 1'b0;
      load_meta  <= 1'b0;
      load_sync  <= 1'b0;
      code_meta  <= 5'd0;
      code_sync  <= 5'd0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
      trim_meta  <= trim;
      trim_sync  <= trim_meta;
      trim_q     <= trim_sync;
      load_meta  <= load;
      load_sync  <= load_meta;
      code_meta  <= code_in;
      code_sync  <= code_meta;
    end
  end

  // TRIAL TAP
  // Trial code c is judged at the half tap c - 1/2 (index 2c - 1), so the
  // search returns the nearest code. The range compares use the code taps
  // 0 and 31 themselves, the ends of the span the codes cover.
  function automatic logic [5:0] trial_tap(input logic [4:0] trial);
    return {trial, 1'b0} - 6'd1;
  endfunction

  // CALIBRATION AND SEARCH
  // CMP is held by the comparator's SR latch from a few tens of ns after the
  // clock edge until the next edge, so it is sampled directly at the end of
  // phase 3, a full cycle after the decision.
  //
  // A request first calibrates the comparator with both inputs on tap 31,
  // the first trial's half tap. The first calibration bit gets the search's
  // two settling cycles after EN, CAL and the tap. Each later bit takes two
  // cycles (phases 2 and 3): the next trial code leaves at the edge that
  // samples CMP and lowers the latch clock, so the latch is reset for a
  // whole cycle while the trim settles. The search then starts at phase 1,
  // because its first trial tap is already driven and CAL is released with
  // the final code.
  //
  // A calibration that ends at trim code 0 or 127 may have left the
  // comparator's offset beyond the trim's range, so DONE then comes with
  // RANGE high and the part is rejected.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      phase      <= 2'd0;
      bit_index  <= 3'd4;
      result     <= 5'd0;
      ofs_result <= 7'd0;
      offset     <= 7'd64;
      code       <= 5'd16;
      have_code  <= 1'b0;
      pending    <= 1'b0;
      done       <= 1'b0;
      range      <= 1'b0;
    end else begin
      if (request) begin
        pending <= 1'b1;
        done    <= 1'b0;
        range   <= 1'b0;
      end

      case (state)
        IDLE: begin
          if (load_sync) begin
            code      <= code_sync;
            have_code <= 1'b1;
            done      <= 1'b0;
            range     <= 1'b0;
          end else if ((pending || request) && ready_sync) begin
            state      <= CAL;
            phase      <= 2'd0;
            bit_index  <= 3'd6;
            ofs_result <= 7'd0;
            done       <= 1'b0;
            range      <= 1'b0;
          end
        end

        CAL: begin
          if (!ready_sync) begin
            // POR preset the trim code and CAL: calibrate again
            state <= IDLE;
          end else if (phase != 2'd3) begin
            phase <= phase + 2'd1;
          end else begin
            ofs_result <= ofs_decided;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              phase     <= 2'd2;
            end else begin
              state     <= BITS;
              phase     <= 2'd1;
              bit_index <= 3'd4;
              result    <= 5'd0;
              offset    <= ofs_decided;
            end
          end
        end

        BITS, EDGE: begin
          if (!ready_sync) begin
            // core restarted: the trial never reached the ladder, start again
            state <= IDLE;
          end else begin
            phase <= phase + 2'd1;
            if (phase == 2'd3) begin
              if (state == BITS) begin
                if (cmp) result[bit_index] <= 1'b1;
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                end else if (last == 5'd0 || last == 5'd31) begin
                  state <= EDGE;
                end else begin
                  state     <= IDLE;
                  pending   <= 1'b0;
                  code      <= last;
                  have_code <= 1'b1;
                  done      <= 1'b1;
                  range     <= offset_end;
                end
              end else begin
                state     <= IDLE;
                pending   <= 1'b0;
                code      <= result;
                have_code <= 1'b1;
                done      <= 1'b1;
                range     <= offset_end || ((result == 5'd0) ? !cmp : (result == 5'd31) ? cmp : 1'b0);
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // result with the bit under trial decided by the present CMP
  assign last = result | ({4'd0, cmp} << bit_index);

  always_comb begin
    case (state)
      CAL:     tap = 6'd31;
      BITS:    tap = trial_tap(result | (5'd1 << bit_index));
      EDGE:    tap = {result, 1'b0};
      default: tap = {code, 1'b0};
    endcase
  end

  // OFFSET TRIM CODE
  // With both inputs on the tap, CMP = 1 means the trial code is too high.
  // In phase 3 the drive is already the next trial (or the final code), so
  // it reaches the shifters at the edge that samples CMP.
  assign ofs_decided = cmp ? ofs_result : ofs_result | (7'd1 << bit_index);
  assign calibrating = (state == CAL) && !(phase == 2'd3 && bit_index == 3'd0);

  always_comb begin
    if (state != CAL)
      ofs_code = offset;
    else if (phase != 2'd3)
      ofs_code = ofs_result | (7'd1 << bit_index);
    else if (bit_index != 3'd0)
      ofs_code = ofs_decided | (7'd1 << (bit_index - 3'd1));
    else
      ofs_code = ofs_decided;
  end

  // LEVEL SHIFTER DRIVES
  // Registered, so SET and CLR of one shifter are never high together.
  // While idle, EN and the latch clock are cleared whether or not a code is
  // held, because a reset within a search leaves the shifters with EN high.
  // Without a code the tap is left undriven and the shifters keep theirs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      set     <= 6'd0;
      clr     <= 6'd0;
      clk_set <= 1'b0;
      clk_clr <= 1'b0;
      en_set  <= 1'b0;
      en_clr  <= 1'b0;
      cal_set <= 1'b0;
      cal_clr <= 1'b0;
      ofs_set <= 7'd0;
      ofs_clr <= 7'd0;
      valid   <= 1'b0;
    end else begin
      if (ready_sync && (have_code || searching)) begin
        set <= tap;
        clr <= ~tap;
      end else begin
        set <= 6'd0;
        clr <= 6'd0;
      end
      en_set  <= ready_sync && searching;
      en_clr  <= ready_sync && !searching;
      clk_set <= ready_sync && searching && (phase == 2'd2);
      clk_clr <= ready_sync && !(searching && (phase == 2'd2));
      cal_set <= ready_sync && calibrating;
      cal_clr <= ready_sync && !calibrating;
      ofs_set <= ready_sync ? ofs_code : 7'd0;
      ofs_clr <= ready_sync ? ~ofs_code : 7'd0;
      valid   <= ready_sync && have_code && !searching && (set == {code, 1'b0});
    end
  end

endmodule
