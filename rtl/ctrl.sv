// ----------------------------------------------------------------------------
// ctrl.sv   conversion control of backuprailgauge
// ----------------------------------------------------------------------------

module ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        range,
    input  logic        cont,
    input  logic [15:1] q,
    output logic [3:0]  code,
    output logic        range_q,
    output logic        valid,
    output logic        busy,
    output logic        wake,
    output logic        fine,
    output logic        strobe
);

    localparam logic [2:0] STROBE_SET = 3'd3;
    localparam logic [2:0] STROBE     = 3'd4;
    localparam logic [2:0] CAPTURE    = 3'd5;

    logic       reset_meta, reset_sync, reset_clk;
    logic       en_low_meta, en_low_sync, cont_meta, cont_sync, request, start;
    logic       core_gate, core_clk, strobe_clk;
    logic       awake, quiet, stable, strobe_enable, changing;
    logic       range_meta, range_sync;
    logic [2:0] step;
    logic [3:0] ones;

    // ---- reset synchroniser ----
    // Its clock is gated off once reset is released, so it costs nothing asleep.
    sky130_fd_sc_hd__dlclkp_1 reset_gate (.CLK(clk), .GATE(~reset_sync), .GCLK(reset_clk));

    always_ff @(posedge reset_clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // ---- en and cont synchronisers, the only flops clocked asleep ----
    // They take the falling edge, so that request is steady for half a period
    // on each side of the rising edge at which the core flops sample it,
    // whatever the clock gate's delay. en's flops hold its inverse and leave
    // reset low, so that en held high across the release is no rise. Flops
    // that reset low need no inverter on the clock.
    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) {en_low_sync, en_low_meta} <= 2'b00;
        else             {en_low_sync, en_low_meta} <= {en_low_meta, ~en};

    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) {cont_sync, cont_meta} <= 2'b00;
        else             {cont_sync, cont_meta} <= {cont_meta, cont};

    // A rise of en is taken from the first flop, which has half a period to
    // settle, so cycle 0 is the first rising edge after the falling edge that
    // sees en.
    assign request = (en_low_sync & ~en_low_meta) | cont_sync;
    assign start   = request & ~awake;

    // ---- gated clocks ----
    assign core_gate = start | awake | busy;
    sky130_fd_sc_hd__dlclkp_1 core_clock_gate (.CLK(clk), .GATE(core_gate), .GCLK(core_clk));

    sky130_fd_sc_hd__dlclkp_4 strobe_clock_gate (.CLK(clk), .GATE(strobe_enable), .GCLK(strobe_clk));

    // The gate's latch holds an unknown level until its first low half, so reset masks it.
    assign strobe = strobe_clk & reset_sync;

    // ---- bubble-tolerant encoder ----
    always_comb begin
        ones = '0;
        for (int k = 1; k <= 15; k++) ones = ones + {3'd0, q[k]};
    end

    // ---- sequence ----
    always_ff @(posedge core_clk or negedge reset_sync)
        if (!reset_sync) begin
            awake         <= 1'b0;
            busy          <= 1'b0;
            step          <= '0;
            fine          <= 1'b0;
            range_meta    <= 1'b0;
            range_sync    <= 1'b0;
            strobe_enable <= 1'b0;
            stable        <= 1'b0;
            code          <= '0;
            range_q       <= 1'b0;
        end else begin
            {range_sync, range_meta} <= {range_meta, range};

            if (start) begin
                // cycle 0
                awake  <= 1'b1;
                busy   <= 1'b1;
                step   <= 3'd1;
                fine   <= range;
                stable <= 1'b0;
            end else if (!awake) begin
                // the edge after the last code
                busy <= 1'b0;
            end else if (step != CAPTURE) begin
                step <= step + 3'd1;
                if (step == STROBE_SET) strobe_enable <= 1'b1;
                // The strobe of this high half is the last unless cont holds and the range stays.
                if (step == STROBE) strobe_enable <= cont_sync & (range_sync == fine);
            end else begin
                code    <= ones;
                range_q <= fine;
                stable  <= 1'b1;
                if (strobe_enable) begin
                    // cont: a strobe is under way, registered at the next edge
                    strobe_enable <= cont_sync & (range_sync == fine);
                end else if (cont_sync && range_sync != fine) begin
                    // New range: the comparator tails slew with the taps, so the
                    // sequence restarts from cycle 1 as after a wake.
                    fine <= range_sync;
                    step <= 3'd1;
                end else if (cont_sync) begin
                    strobe_enable <= 1'b1;
                    step          <= STROBE;
                end else begin
                    awake <= 1'b0;
                    step  <= '0;
                end
            end
        end

    // The decisions of a strobe are counted before the falling edge, so valid
    // falls there when the next edge will change code or range_q, and rises
    // half a period after the change.
    assign changing = (step == CAPTURE) & ((ones != code) | (fine != range_q));

    always_ff @(negedge core_clk or negedge reset_sync)
        if (!reset_sync) valid <= 1'b0;
        else             valid <= stable & ~changing;

    // A conversion that ends at the next edge sleeps the analog half a period
    // sooner, at the falling edge that ends its last strobe: the comparators'
    // SR latches hold their decisions without bias, and the buffer, ladder
    // and preamplifiers would otherwise draw their awake current through a
    // half period that decides nothing. The condition is the one under which
    // the CAPTURE edge clears awake; cont_meta is the level that cont_sync
    // takes at this same falling edge.
    always_ff @(negedge core_clk or negedge reset_sync)
        if (!reset_sync) quiet <= 1'b0;
        else             quiet <= awake & (step == CAPTURE) & ~strobe_enable & ~cont_meta;

    assign wake = awake & ~quiet;

endmodule
