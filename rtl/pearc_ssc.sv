`timescale 1ns / 1ps

module pearc_ssc #(
    parameter int STEP_CYCLES = 8
) (
    input  logic       clk_ssc,
    input  logic       clear_n,
    input  logic       ssc_en,
    output logic [4:0] ssc
);

    localparam int STEP_BITS = STEP_CYCLES > 1 ? $clog2(STEP_CYCLES) : 1;
    localparam logic [4:0] MID_CODE = 5'd16;

    logic reset_meta_n, reset_n;
    logic prescale_run;
    logic [1:0] prescale;
    logic clk_div;
    logic enable_meta, enable_sync;
    logic [STEP_BITS-1:0] step_count;
    logic step;
    logic rising;
    logic rise_next;

    // reset release
    // The clear is asynchronous, because clk_ssc stops with en_core, and its release is synchronised to clk_ssc. The
    // first stage samples clear_n in place of a constant one, so that synthesis needs no tie cell (the kit's tie
    // cell breaks rule npc.2 beside some cells).
    always_ff @(posedge clk_ssc or negedge clear_n)
        if (!clear_n) {reset_n, reset_meta_n} <= 2'b00;
        else          {reset_n, reset_meta_n} <= {reset_meta_n, clear_n};

    // divide by 4
    // The same twisted ring as the test mode's, cleared on clk_ssc from prescale_run, a lightly loaded copy of the
    // release with no reset, so that the ring starts from zero and clk_div first rises two periods after reset_n.
    always_ff @(posedge clk_ssc)
        prescale_run <= reset_meta_n;

    always_ff @(posedge clk_ssc)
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

    // ssc_en into the divided domain
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) {enable_sync, enable_meta} <= 2'b00;
        else          {enable_sync, enable_meta} <= {enable_meta, ssc_en};

    // step timer
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)  step_count <= '0;
        else if (step) step_count <= '0;
        else           step_count <= step_count + 1'b1;

    assign step = step_count == STEP_BITS'(STEP_CYCLES - 1);

    // triangle and return
    // With the mode on the code turns at 31 and at 1. With it off the code steps towards 16 and holds there, and
    // each such step leaves the sequencer counting up, so a start from 16 always counts up as after the clear, and
    // a rise of ssc_en during a return continues the triangle upwards from the present code.
    always_comb begin
        if (!enable_sync)         rise_next = 1'b1;
        else if (ssc == 5'd31)    rise_next = 1'b0;
        else if (ssc == 5'd1)     rise_next = 1'b1;
        else                      rise_next = rising;
    end

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            ssc    <= MID_CODE;
            rising <= 1'b1;
        end else if (step) begin
            rising <= rise_next;
            if (enable_sync)
                ssc <= rise_next ? ssc + 5'd1 : ssc - 5'd1;
            else if (ssc > MID_CODE)
                ssc <= ssc - 5'd1;
            else if (ssc < MID_CODE)
                ssc <= ssc + 5'd1;
        end

endmodule
