// Stand-in for the loop logic

`timescale 1ps/1ps

module pll_logic (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire [2:0]  reg_addr,
    input  wire [15:0] reg_wdata,
    input  wire        reg_we,
    output wire [15:0] reg_rdata,
    input  wire        div,
    input  wire        sample,
    input  wire [10:0] fcount_q,
    output reg         en,
    output reg  [3:0]  band,
    output reg  [3:0]  p,
    output reg  [1:0]  s,
    output wire [2:0]  code,
    output reg         preset,
    output wire [1:0]  presel,
    output reg         pfd_en,
    output wire        fcount_gate,
    output wire        fcount_clear,
    output reg         locked,
    output wire [3:0]  state
);
    reg        enable, start_locked, override_enable;
    reg [3:0]  override_band, p_setting;
    reg [1:0]  s_setting;
    reg [3:0]  div_count, div_gray, captured, sync1, sync2, last;
    reg [6:0]  good_cycles;
    reg [2:0]  apply;

    assign reg_rdata = {15'd0, locked};
    assign code = 3'd3;
    assign presel = 2'b00;
    assign fcount_gate = 1'b0;
    assign fcount_clear = 1'b0;
    assign state = {locked, pfd_en, preset, en};

    // keep the register fields that start the loop in locking
    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            start_locked <= 1'b0;
            override_enable <= 1'b0;
            override_band <= 4'd0;
            p_setting <= 4'd8;
            s_setting <= 2'd0;
        end else if (reg_we)
            case (reg_addr)
                3'd0: {s_setting, p_setting} <= reg_wdata[5:0];
                3'd1: {override_enable, override_band} <= reg_wdata[4:0];
                3'd3: {start_locked, enable} <= {reg_wdata[2], reg_wdata[0]};
                default: ;
            endcase

    // count div in Gray code, captured on the falling edge of ref
    always @(posedge div or negedge rst_n)
        if (!rst_n) begin
            div_count <= 4'd0;
            div_gray <= 4'd0;
        end else begin
            div_count <= div_count + 4'd1;
            div_gray <= (div_count + 4'd1) ^ ((div_count + 4'd1) >> 1);
        end

    always @(negedge ref_clk or negedge rst_n)
        if (!rst_n) captured <= 4'd0;
        else        captured <= div_gray;

    function [3:0] binary(input [3:0] gray);
        integer i;
        begin
            binary[3] = gray[3];
            for (i = 2; i >= 0; i = i - 1) binary[i] = binary[i + 1] ^ gray[i];
        end
    endfunction

    // apply the override band, release the loop and count good cycles
    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            {sync1, sync2, last} <= 12'd0;
            {en, preset, pfd_en, locked} <= 4'b0100;
            band <= 4'd0;
            p <= 4'd8;
            s <= 2'd0;
            apply <= 3'd0;
            good_cycles <= 7'd0;
        end else begin
            sync1 <= captured;
            sync2 <= sync1;
            last <= binary(sync2);
            if (!enable || !(start_locked && override_enable)) begin
                {en, preset, pfd_en, locked} <= 4'b0100;
                apply <= 3'd0;
            end else if (apply != 3'd4) begin
                en <= 1'b1;
                band <= override_band;
                p <= p_setting;
                s <= s_setting;
                apply <= apply + 3'd1;
            end else begin
                preset <= 1'b0;
                pfd_en <= 1'b1;
                if (!pfd_en || sample || binary(sync2) - last != 4'd1) good_cycles <= 7'd0;
                else if (good_cycles != 7'd64) good_cycles <= good_cycles + 7'd1;
                locked <= good_cycles == 7'd64;
            end
        end
endmodule
