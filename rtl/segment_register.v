// ============================================================================
// segment_register.v : segment-enable register of classe_pa
// ============================================================================

module segment_register (
    input  wire       in,
    input  wire       sclk,
    input  wire       sdi,
    input  wire       load,
    input  wire       rst,
    input  wire       por_n,
    output reg  [2:0] en
);

    reg [2:0] shifted;
    reg [2:0] target;
    reg [1:0] spacing;
    reg [2:0] load_sync;
    reg [1:0] reset_sync;
    reg [2:0] goal;

    // Bench model of a register that wakes at 7 before its clear
`ifdef WAKE_AT_SEVEN
    initial begin
        en      = 3'd7;
        target  = 3'd7;
        spacing = 2'd2;
    end
`endif

    // serial side
    always @(posedge sclk or negedge por_n)
        if (!por_n)
            shifted <= 3'd0;
        else
            shifted <= {shifted[1:0], sdi};

    // IN side
    // The load strobe and the reset come from another clock, so both pass
    // two flops before they act. The shifted code must stay still from the
    // strobe until the target has taken it (three IN periods). A step is
    // decided on the incoming target, so that a load during a ramp turns it
    // at once.
    always @* begin
        if (reset_sync[1])
            goal = 3'd0;
        else if (load_sync[1] && !load_sync[2])
            goal = shifted;
        else
            goal = target;
    end

    always @(posedge in or negedge por_n)
        if (!por_n) begin
            en         <= 3'd0;
            target     <= 3'd0;
            spacing    <= 2'd0;
            load_sync  <= 3'd0;
            reset_sync <= 2'd0;
        end else begin
            load_sync  <= {load_sync[1:0], load};
            reset_sync <= {reset_sync[0], rst};

            target     <= goal;

            // one LSB at a time, three IN periods apart
            if (en != goal && spacing == 2'd2) begin
                en      <= (en < goal) ? en + 3'd1 : en - 3'd1;
                spacing <= 2'd0;
            end else if (spacing != 2'd2) begin
                spacing <= spacing + 2'd1;
            end
        end

endmodule
