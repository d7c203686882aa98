// Logic in the loop's settling run

`timescale 1ps/1ps

module loop_logic #(
    parameter BAND = 8,
    parameter P = 8,
    parameter S = 0
) (
    input  wire [3:0] in,
    output wire [2:0] out
);
    wire rst_n  = in[3];
    wire sample = in[2];
    wire div    = in[1];
    wire clk    = in[0];

    reg  [2:0]  reg_addr;
    reg  [15:0] reg_wdata;
    reg         reg_we;
    reg  [3:0]  step;
    wire [15:0] reg_rdata;
    wire [3:0]  band, p, state;
    wire [1:0]  s, presel;
    wire [2:0]  code;
    wire        en, preset, pfd_en, fcount_gate, fcount_clear, locked;

    pll_logic logic_core (
        .ref_clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .div(div), .sample(sample), .fcount_q(11'd0),
        .en(en), .band(band), .p(p), .s(s), .code(code), .preset(preset), .presel(presel),
        .pfd_en(pfd_en), .fcount_gate(fcount_gate), .fcount_clear(fcount_clear),
        .locked(locked), .state(state)
    );

    // Write the registers half a reference period ahead of each sampling edge, once the
    // logic's reset synchroniser has let go: stop the sequencer, set the override band and the
    // divide ratio, then enable it in locking.
    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= 4'd0;
            reg_we <= 1'b0;
            reg_addr <= 3'd0;
            reg_wdata <= 16'd0;
        end else begin
            reg_we <= 1'b1;
            case (step)
                4'd4: {reg_addr, reg_wdata} <= {3'd3, 16'h0000};
                4'd5: {reg_addr, reg_wdata} <= {3'd1, 11'd0, 1'b1, 4'(BAND)};
                4'd6: {reg_addr, reg_wdata} <= {3'd0, 10'd0, 2'(S), 4'(P)};
                4'd7: {reg_addr, reg_wdata} <= {3'd3, 16'h0005};
                default: reg_we <= 1'b0;
            endcase
            if (step != 4'd15) step <= step + 4'd1;
        end

    // preset leaves inverted, so that the bridge's low output before the first event holds the filter
    assign out = {locked, pfd_en, !preset};
endmodule
