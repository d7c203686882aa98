// PLL register block

module pll_registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic        locked,
  input  logic        lost_event,
  input  logic        band_error,
  input  logic [3:0]  search_result,

  output logic [3:0]  p_setting,
  output logic [1:0]  s_setting,
  output logic        override_enable,
  output logic [3:0]  override_band,
  output logic [2:0]  code,
  output logic        enable,
  output logic        auto_relock,
  output logic        start_locked,
  output logic        restart
);

  localparam logic [2:0] ADDR_DIVIDE  = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_PUMP    = 3'd2;
  localparam logic [2:0] ADDR_CONTROL = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  logic       lost;
  logic       write_error;
  logic [5:0] n_written;
  logic       divide_valid;

  // Check a divide write
  assign n_written    = {wdata[3:0], 2'b00} + {4'b0000, wdata[5:4]};
  assign divide_valid = (n_written == 6'd31 || n_written == 6'd32) && ({2'b00, wdata[5:4]} < wdata[3:0]);

  // Write port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p_setting       <= 4'd8;
      s_setting       <= 2'd0;
      override_enable <= 1'b0;
      override_band   <= 4'd0;
      code            <= 3'd3;
      enable          <= 1'b1;
      auto_relock     <= 1'b0;
      start_locked    <= 1'b0;
      lost            <= 1'b0;
      write_error     <= 1'b0;
      restart         <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (we) begin
        case (addr)
          ADDR_DIVIDE: begin
            if (divide_valid) begin
              p_setting <= wdata[3:0];
              s_setting <= wdata[5:4];
              restart   <= 1'b1;
            end else begin
              write_error <= 1'b1;
            end
          end
          ADDR_BAND: begin
            override_band   <= wdata[3:0];
            override_enable <= wdata[4];
            restart         <= 1'b1;
          end
          ADDR_PUMP: code <= wdata[2:0];
          ADDR_CONTROL: begin
            enable       <= wdata[0];
            auto_relock  <= wdata[1];
            start_locked <= wdata[2];
          end
          ADDR_STATUS: begin
            if (wdata[1]) lost <= 1'b0;
            if (wdata[3]) write_error <= 1'b0;
          end
          default: write_error <= 1'b1;
        endcase
      end

      // Set lost after any clear in the same cycle
      if (lost_event) lost <= 1'b1;
    end
  end

  // Read port
  always_comb begin
    case (addr)
      ADDR_DIVIDE:  rdata = {10'd0, s_setting, p_setting};
      ADDR_BAND:    rdata = {4'd0, search_result, 3'd0, override_enable, override_band};
      ADDR_PUMP:    rdata = {13'd0, code};
      ADDR_CONTROL: rdata = {13'd0, start_locked, auto_relock, enable};
      ADDR_STATUS:  rdata = {12'd0, write_error, band_error, lost, locked};
      default:      rdata = 16'd0;
    endcase
  end

endmodule
