`timescale 1ns/1ps

// Training sequencer. On start it sweeps each segment's code from 0 to 31,
// waits four cycles after every step and then takes a majority of `votes`
// synchronised bang-bang samples. The 32 majorities are searched circularly
// for exactly one rising and one falling pair, 12 to 20 codes apart, and a
// passing segment gets the code edge + centre + spacing * (k - 2). A failed
// segment keeps its code, and a watchdog stops everything after 5000 cycles.
module train_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] centre,
  input  logic [3:0] spacing,
  input  logic [5:0] votes,
  input  logic [2:0] bb,

  output logic       busy,
  output logic       done,
  output logic [2:0] fail,
  output logic       timeout,
  output logic       sweeping,
  output logic [1:0] segment,
  output logic [4:0] sweep_code,
  output logic       code_load,
  output logic [4:0] code_value
);

  localparam int unsigned SettleCycles   = 4;
  localparam int unsigned WatchdogCycles = 5000;
  localparam int unsigned PairMin        = 12;
  localparam int unsigned PairMax        = 20;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Vote,
    Search
  } state_t;

  state_t      state;
  logic [1:0]  settle_count;
  logic [5:0]  vote_count;
  logic [5:0]  ones;
  logic [6:0]  ones_total;
  logic        majority_bit;
  logic [31:0] majority;
  logic [12:0] watchdog;

  logic [31:0] rises;
  logic [31:0] falls;
  logic        rise_any;
  logic        rise_many;
  logic        fall_any;
  logic        fall_many;
  logic [4:0]  edge_code;
  logic [4:0]  fall_code;
  logic [4:0]  pair_distance;
  logic        segment_pass;
  logic [4:0]  target_offset;
  logic [4:0]  target_code;

  // vote of the current step, the last sample included
  assign ones_total   = 7'(ones) + 7'(bb[segment]);
  assign majority_bit = {ones_total, 1'b0} > {2'b00, votes};

  // Circular search of the majorities. Pairs are flagged, counted only as
  // none, one or more, and encoded by OR, which is exact where one is flagged,
  // so the search stays plain logic with no adder chain.
  always_comb begin
    rise_any  = 1'b0;
    rise_many = 1'b0;
    fall_any  = 1'b0;
    fall_many = 1'b0;
    edge_code = '0;
    fall_code = '0;
    for (int c = 0; c < 32; c++) begin
      rises[c]  = !majority[(c + 31) % 32] && majority[c];
      falls[c]  = majority[(c + 31) % 32] && !majority[c];
      rise_many = rise_many || (rise_any && rises[c]);
      rise_any  = rise_any || rises[c];
      fall_many = fall_many || (fall_any && falls[c]);
      fall_any  = fall_any || falls[c];
      edge_code = edge_code | (rises[c] ? 5'(c) : 5'd0);
      fall_code = fall_code | (falls[c] ? 5'(c) : 5'd0);
    end
    pair_distance = fall_code - edge_code;
    segment_pass  = rise_any && !rise_many && fall_any && !fall_many
                    && pair_distance >= 5'(PairMin) && pair_distance <= 5'(PairMax);

    case (segment)
      2'd0:    target_offset = 5'd0 - 5'(spacing);
      2'd2:    target_offset = 5'(spacing);
      default: target_offset = 5'd0;
    endcase
    target_code = edge_code + centre + target_offset;
  end

  assign sweeping   = state != Idle;
  assign code_load  = state == Search && segment_pass && watchdog != 13'(WatchdogCycles - 1);
  assign code_value = target_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Idle;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= '0;
      timeout      <= 1'b0;
      segment      <= '0;
      sweep_code   <= '0;
      settle_count <= '0;
      vote_count   <= '0;
      ones         <= '0;
      majority     <= '0;
      watchdog     <= '0;
    end else begin
      if (state == Idle) begin
        if (start) begin
          state        <= Settle;
          busy         <= 1'b1;
          done         <= 1'b0;
          fail         <= '0;
          timeout      <= 1'b0;
          segment      <= '0;
          sweep_code   <= '0;
          settle_count <= '0;
          watchdog     <= '0;
        end

      end else if (watchdog == 13'(WatchdogCycles - 1)) begin
        state   <= Idle;
        busy    <= 1'b0;
        timeout <= 1'b1;

      end else begin
        watchdog <= watchdog + 13'd1;

        case (state)
          Settle: begin
            settle_count <= settle_count + 2'd1;
            if (settle_count == 2'(SettleCycles - 1)) begin
              state      <= Vote;
              vote_count <= '0;
              ones       <= '0;
            end
          end

          Vote: begin
            // a votes field of zero acts as one vote
            if (vote_count + 6'd1 >= votes) begin
              majority[sweep_code] <= majority_bit;
              settle_count         <= '0;
              if (sweep_code == 5'd31) begin
                state <= Search;
              end else begin
                state      <= Settle;
                sweep_code <= sweep_code + 5'd1;
              end
            end else begin
              vote_count <= vote_count + 6'd1;
              ones       <= ones_total[5:0];
            end
          end

          Search: begin
            if (!segment_pass) fail[segment] <= 1'b1;

            if (segment == 2'd2) begin
              state <= Idle;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              state      <= Settle;
              segment    <= segment + 2'd1;
              sweep_code <= '0;
            end
          end

          default: state <= Idle;
        endcase
      end
    end
  end

endmodule
