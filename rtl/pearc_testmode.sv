`timescale 1ns / 1ps

module pearc_testmode (
    input  logic        clk_test,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        tck,
    output logic [15:0] count,
    output logic        count_valid
);

    logic clear_n;
    logic reset_meta_n, reset_n;
    logic prescale_run;
    logic [1:0] prescale;
    logic clk_div;
    logic tck_meta, tck_sync, tck_last;
    logic started;
    logic [15:0] cycles;

    // reset release
    // test_en also clears the block, because clk_test stops while it is low. The release is synchronised to
    // clk_test, whose first edge can come with test_en itself.
    assign clear_n = rst_n & test_en;

    // The first stage samples clear_n, which is high whenever it is not clearing, in place of a constant one, so
    // that synthesis needs no tie cell (the kit's tie cell breaks rule npc.2 beside some cells).
    always_ff @(posedge clk_test or negedge clear_n)
        if (!clear_n) {reset_n, reset_meta_n} <= 2'b00;
        else          {reset_n, reset_meta_n} <= {reset_meta_n, clear_n};

    // divide by 4
    // A twisted ring of two stages divides clk_test by 4 with nothing between the stages but the clear, which fits
    // one period of clk_test at the slow corner where a toggle counter with a clear does not, and leaves one
    // register between clk_test and the divided clock. The stages clear on clk_test from prescale_run, a copy of
    // reset_n with no reset and a light load. A clear straight from reset_n would be released inside their
    // removal window, and reset_n, which drives the whole divided domain, is too slow for one period of clk_test.
    // prescale_run is low at the two edges of clk_test after clear_n rises, so the ring starts from zero and
    // clk_div first rises two periods after reset_n.
    always_ff @(posedge clk_test)
        prescale_run <= reset_meta_n;

    always_ff @(posedge clk_test)
        if (!prescale_run) prescale <= 2'b00;
        else               prescale <= {prescale[0], ~prescale[1]};

    // divided clock tap
    // Synthesis puts a kit clock buffer after the second stage, because the flow's tree builder fails on a
    // generated clock at a register's own output, and the constraints name the divided clock at this buffer.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_2 divider_tap (
        .A(prescale[1]),
        .X(clk_div)
    );
`else
    assign clk_div = prescale[1];
`endif

    // tck into the divided domain
    // The stages clear to ones, so a release while tck is high finds no rising edge there, and the first window
    // opens on a real edge of tck.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) {tck_last, tck_sync, tck_meta} <= 3'b111;
        else          {tck_last, tck_sync, tck_meta} <= {tck_sync, tck_meta, tck};

    // window count and latch
    // cycles counts the divided cycles begun in the window, the one that starts at the latching edge included, so
    // count is the number of divided cycles between two synchronised edges of tck, and the latch needs no adder.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            cycles      <= '0;
            count       <= '0;
            count_valid <= 1'b0;
            started     <= 1'b0;
        end else if (tck_sync && !tck_last) begin
            cycles  <= 16'd1;
            started <= 1'b1;
            if (started) begin
                count       <= cycles;
                count_valid <= 1'b1;
            end
        end else if (!(&cycles)) begin
            cycles <= cycles + 16'd1;
        end

endmodule
