// PFM rate selector

module pfm_selector (
    input  logic clk,
    input  logic rail_ok,
    input  logic full,
    input  logic long,
    output logic wake,
    output logic r144,
    output logic r36,
    output logic r18
);

    logic [6:0] count;
    logic       seen;
    logic       seen_now;
    logic       rate_edge;
    logic       check;
    logic       period_end;
    logic       down;
    logic       legal;
    logic       fix;
    logic       r144_next;
    logic       r36_next;
    logic       r18_next;
    logic       enabled;

    // Decode the count
    assign rate_edge  = count[2:0] == 3'd6;
    assign check      = count[6:3] == 4'hf;
    assign period_end = count == 7'd127;

    // Step down after a period without long
    // long bypasses the seen register, because the transistor latch is
    // transparent to it up to the rate clock edge.
    assign seen_now = seen | long;
    assign down     = check & ~seen_now;

    // Flag an illegal rate code at a check
    assign legal = (r144 & ~r36 & ~r18) | (~r144 & (r36 ^ r18));
    assign fix   = check & ~legal;

    // Form the next rate code
    // The netlist's two n18_next networks fight when full, down and r36 are
    // all high. The pull-up is taken here (full wins). The latches set full
    // only in a pulse that also sets long, so the case should not arise.
    assign r144_next = fix | (full & r36) | (r144 & ~down);
    assign r36_next  = ~fix & ((full & r18) | (down & r144) | (~full & ~down & r36));
    assign r18_next  = ~fix & ~full & (r18 | (down & r36));

    // Count falling edges, sample the flags, step the rate at count 6 to 7
    // The divider and seen have no reset in the netlist. They are cleared here
    // with the rail detector so that no unknown state reaches the rate register.
    // seen starts set, as in the presets of spice/pfm_selector.spice, so the
    // first check after the rail comes up holds 144 MHz.
    always_ff @(negedge clk or negedge rail_ok) begin
        if (!rail_ok) begin
            count <= 7'd0;
            seen  <= 1'b1;
            r144  <= 1'b1;
            r36   <= 1'b0;
            r18   <= 1'b0;
        end else begin
            count <= count + 7'd1;
            seen  <= period_end ? long : seen_now;
            if (rate_edge) begin
                r144 <= r144_next;
                r36  <= r36_next;
                r18  <= r18_next;
            end
        end
    end

    // Enable the cycles that carry a pulse at this rate
    assign enabled = r144 | (count[0] & count[1] & (count[2] | r36));

    // Hold wake for the whole RF cycle from the clk rising edge
    always_ff @(posedge clk or negedge rail_ok) begin
        if (!rail_ok)
            wake <= 1'b1;
        else
            wake <= enabled;
    end

endmodule
