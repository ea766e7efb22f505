module skarn_seq #(
  parameter int WAKE_CYCLES   = 20,
  parameter int SETTLE_CYCLES = 6
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic clamp,
  output logic ready
);

  typedef enum logic [1:0] {OFF, WAKE, SETTLE, ON} state_t;

  localparam int COUNT_BITS = $clog2((WAKE_CYCLES > SETTLE_CYCLES ? WAKE_CYCLES : SETTLE_CYCLES) + 1);

  logic                  en_meta, en_sync;
  state_t                state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;

  // en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    if (!en_sync) begin
      state_next = OFF;
      count_next = '0;
    end else begin
      case (state)
        OFF: begin
          state_next = WAKE;
          count_next = COUNT_BITS'(WAKE_CYCLES - 1);
        end
        WAKE:
          if (count == '0) begin
            state_next = SETTLE;
            count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
          end else begin
            count_next = count - 1'b1;
          end
        SETTLE:
          if (count == '0) state_next = ON;
          else count_next = count - 1'b1;
        default: state_next = ON;
      endcase
    end
  end

  // state and registered outputs
  // the outputs are decoded from the next state so that all three change on the state's own edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      bias_en <= 1'b0;
      clamp   <= 1'b1;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      bias_en <= state_next != OFF;
      clamp   <= state_next == OFF || state_next == WAKE;
      ready   <= state_next == ON;
    end
  end

endmodule
