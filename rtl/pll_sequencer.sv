// PLL sequencer, band search and lock detection

module pll_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        auto_relock,
  input  logic        start_locked,
  input  logic        override_enable,
  input  logic [3:0]  override_band,
  input  logic [3:0]  p_setting,
  input  logic [1:0]  s_setting,
  input  logic        restart,

  input  logic        count_ok,
  input  logic        sample_set,

  input  logic [10:0] fcount_q,
  output logic        fcount_gate,
  output logic        fcount_clear,

  output logic        en,
  output logic [3:0]  band,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic        preset,
  output logic [1:0]  presel,
  output logic        pfd_en,

  output logic        locked,
  output logic        lost_event,
  output logic        band_error,
  output logic [3:0]  search_result,
  output logic [3:0]  state
);

  localparam int STARTUP_CYCLES = 160;
  localparam int SETTLE_CYCLES  = 8;
  localparam int PRESEL_CYCLES  = 32;
  localparam int WINDOW_CYCLES  = 128;
  localparam int READ_CYCLES    = 4;
  localparam int APPLY_CYCLES   = 4;
  localparam int LOCK_CYCLES    = 64;
  localparam int LOSS_SAMPLES   = 4;

  localparam logic [1:0] PRESEL_MID  = 2'b00;
  localparam logic [1:0] PRESEL_LOW  = 2'b01;
  localparam logic [1:0] PRESEL_HIGH = 2'b10;

  typedef enum logic [3:0] {
    OFF          = 4'd0,
    STARTUP      = 4'd1,
    SEARCH_START = 4'd2,
    TRIAL        = 4'd3,
    MEASURE_LOW  = 4'd4,
    MEASURE_HIGH = 4'd5,
    CHOOSE       = 4'd6,
    EDGE         = 4'd7,
    APPLY        = 4'd8,
    LOCKING      = 4'd9,
    LOCKED       = 4'd10
  } state_t;

  typedef enum logic [2:0] {
    M_IDLE,
    M_CLEAR,
    M_ARM,
    M_GATE,
    M_READ
  } measure_t;

  state_t      current;
  measure_t    measure;
  logic [7:0]  measure_timer;
  logic        measure_start;
  logic        measure_long;
  logic        measure_done;
  logic [10:0] measure_count;

  logic [7:0]  timer;
  logic [1:0]  trial_bit;
  logic [3:0]  value;
  logic [10:0] count_low;
  logic [10:0] count_high;
  logic [6:0]  good_cycles;
  logic [1:0]  sample_run;

  logic [10:0] target;
  logic        trial_keep;
  logic [3:0]  value_next;
  logic [11:0] below_low;
  logic [11:0] above_high;
  logic [11:0] distance_low;
  logic [11:0] distance_high;
  logic        good_cycle;
  logic        loss;

  assign state = current;

  // Target count 32 N
  assign target = {({p_setting, 2'b00} + {4'b0000, s_setting}), 5'b00000};

  // Successive approximation step
  assign trial_keep = measure_count <= target;
  assign value_next = trial_keep ? band : value;

  // Distances of the two neighbours from the target
  assign below_low     = {1'b0, target} - {1'b0, count_low};
  assign above_high    = {1'b0, count_high} - {1'b0, target};
  assign distance_low  = below_low[11] ? -below_low : below_low;
  assign distance_high = above_high[11] ? -above_high : above_high;

  // Lock and loss conditions
  assign good_cycle = count_ok && !sample_set;
  assign loss       = !count_ok || (sample_set && sample_run == 2'(LOSS_SAMPLES - 1));

  // Count one window of fcount
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure       <= M_IDLE;
      measure_timer <= 8'd0;
      measure_done  <= 1'b0;
      measure_count <= 11'd0;
      fcount_gate   <= 1'b0;
      fcount_clear  <= 1'b0;
    end else begin
      measure_done <= 1'b0;

      if (measure_start) begin
        measure       <= M_CLEAR;
        measure_timer <= 8'(measure_long ? PRESEL_CYCLES - 1 : SETTLE_CYCLES - 1);
        fcount_gate   <= 1'b0;
        fcount_clear  <= 1'b1;
      end else begin
        case (measure)
          M_CLEAR: begin
            if (measure_timer == 8'd0) begin
              fcount_clear <= 1'b0;
              measure      <= M_ARM;
            end else begin
              measure_timer <= measure_timer - 8'd1;
            end
          end
          M_ARM: begin
            fcount_gate   <= 1'b1;
            measure_timer <= 8'(WINDOW_CYCLES - 1);
            measure       <= M_GATE;
          end
          M_GATE: begin
            if (measure_timer == 8'd0) begin
              fcount_gate   <= 1'b0;
              measure_timer <= 8'(READ_CYCLES - 1);
              measure       <= M_READ;
            end else begin
              measure_timer <= measure_timer - 8'd1;
            end
          end
          M_READ: begin
            // fcount_q is a ripple count, stable a few cycles after the gate closes, and is read
            // here without a synchroniser.
            if (measure_timer == 8'd0) begin
              measure_count <= fcount_q;
              measure_done  <= 1'b1;
              measure       <= M_IDLE;
            end else begin
              measure_timer <= measure_timer - 8'd1;
            end
          end
          default: begin
            fcount_gate  <= 1'b0;
            fcount_clear <= 1'b0;
          end
        endcase
      end

      if (current == OFF) begin
        measure      <= M_IDLE;
        fcount_gate  <= 1'b0;
        fcount_clear <= 1'b0;
      end
    end
  end

  // Sequence the loop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current       <= OFF;
      timer         <= 8'd0;
      en            <= 1'b0;
      band          <= 4'd0;
      p             <= 4'd8;
      s             <= 2'd0;
      preset        <= 1'b1;
      presel        <= PRESEL_MID;
      pfd_en        <= 1'b0;
      locked        <= 1'b0;
      lost_event    <= 1'b0;
      band_error    <= 1'b0;
      search_result <= 4'd0;
      trial_bit     <= 2'd3;
      value         <= 4'd0;
      count_low     <= 11'd0;
      count_high    <= 11'd0;
      good_cycles   <= 7'd0;
      sample_run    <= 2'd0;
      measure_start <= 1'b0;
      measure_long  <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      lost_event    <= 1'b0;

      if (!enable) begin
        current <= OFF;
        en      <= 1'b0;
        preset  <= 1'b1;
        pfd_en  <= 1'b0;
        locked  <= 1'b0;
      end else if (restart && current != OFF && current != STARTUP) begin
        current <= SEARCH_START;
        preset  <= 1'b1;
        pfd_en  <= 1'b0;
        locked  <= 1'b0;
      end else begin
        case (current)
          OFF: begin
            en     <= 1'b1;
            presel <= PRESEL_MID;
            if (start_locked && override_enable) begin
              band    <= override_band;
              timer   <= 8'(APPLY_CYCLES - 1);
              current <= APPLY;
            end else begin
              timer   <= 8'(STARTUP_CYCLES - 1);
              current <= STARTUP;
            end
          end

          STARTUP: begin
            if (timer == 8'd0) current <= SEARCH_START;
            else               timer   <= timer - 8'd1;
          end

          // Open the loop and hold scounter at S = 0 for the whole search
          SEARCH_START: begin
            preset     <= 1'b1;
            pfd_en     <= 1'b0;
            locked     <= 1'b0;
            s          <= 2'd0;
            presel     <= PRESEL_MID;
            band_error <= 1'b0;
            if (override_enable) begin
              band    <= override_band;
              timer   <= 8'(APPLY_CYCLES - 1);
              current <= APPLY;
            end else begin
              value         <= 4'd0;
              trial_bit     <= 2'd3;
              band          <= 4'b1000;
              measure_long  <= 1'b1;
              measure_start <= 1'b1;
              current       <= TRIAL;
            end
          end

          // Keep a trial bit when its count is at most the target
          TRIAL: begin
            if (measure_done) begin
              value <= value_next;
              if (trial_keep) begin
                count_low  <= measure_count;
              end else if (trial_bit == 2'd0) begin
                count_high <= measure_count;
              end

              measure_long <= 1'b0;
              if (trial_bit != 2'd0) begin
                trial_bit     <= trial_bit - 2'd1;
                band          <= value_next | (4'b0001 << (trial_bit - 2'd1));
                measure_start <= 1'b1;
              end else if (!trial_keep && value == 4'd0) begin
                band          <= 4'd0;
                measure_start <= 1'b1;
                current       <= MEASURE_LOW;
              end else if (trial_keep && band != 4'd15) begin
                band          <= band + 4'd1;
                measure_start <= 1'b1;
                current       <= MEASURE_HIGH;
              end else begin
                current <= CHOOSE;
              end
            end
          end

          MEASURE_LOW: begin
            if (measure_done) begin
              count_low <= measure_count;
              current   <= CHOOSE;
            end
          end

          MEASURE_HIGH: begin
            if (measure_done) begin
              count_high <= measure_count;
              current    <= CHOOSE;
            end
          end

          // Take the neighbour nearer the target, ties to the lower band
          CHOOSE: begin
            if (value == 4'd15 || distance_low <= distance_high) begin
              band          <= value;
              search_result <= value;
              if (value == 4'd0 && count_low > target) begin
                presel        <= PRESEL_HIGH;
                measure_long  <= 1'b1;
                measure_start <= 1'b1;
                current       <= EDGE;
              end else if (value == 4'd15 && count_low < target) begin
                presel        <= PRESEL_LOW;
                measure_long  <= 1'b1;
                measure_start <= 1'b1;
                current       <= EDGE;
              end else begin
                timer   <= 8'(APPLY_CYCLES - 1);
                current <= APPLY;
              end
            end else begin
              band          <= value + 4'd1;
              search_result <= value + 4'd1;
              timer         <= 8'(APPLY_CYCLES - 1);
              current       <= APPLY;
            end
          end

          // Count an edge band again at the far end of the control window
          EDGE: begin
            if (measure_done) begin
              if (band == 4'd0) band_error <= measure_count > target;
              else              band_error <= measure_count < target;
              timer   <= 8'(APPLY_CYCLES - 1);
              current <= APPLY;
            end
          end

          // Load P and S together while the loop is still open
          APPLY: begin
            p <= p_setting;
            s <= s_setting;
            if (timer == 8'd0) begin
              preset      <= 1'b0;
              pfd_en      <= 1'b1;
              good_cycles <= 7'd0;
              current     <= LOCKING;
            end else begin
              timer <= timer - 8'd1;
            end
          end

          LOCKING: begin
            if (!good_cycle) begin
              good_cycles <= 7'd0;
            end else if (good_cycles == 7'(LOCK_CYCLES - 1)) begin
              locked     <= 1'b1;
              sample_run <= 2'd0;
              current    <= LOCKED;
            end else begin
              good_cycles <= good_cycles + 7'd1;
            end
          end

          LOCKED: begin
            sample_run <= sample_set ? sample_run + 2'd1 : 2'd0;
            if (loss) begin
              locked      <= 1'b0;
              lost_event  <= 1'b1;
              good_cycles <= 7'd0;
              if (auto_relock) current <= SEARCH_START;
              else             current <= LOCKING;
            end
          end

          default: current <= OFF;
        endcase
      end
    end
  end

endmodule
