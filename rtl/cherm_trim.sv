// Cherm serial trim register

module cherm_trim (
    input  logic       RESET_N,
    input  logic       SCLK,
    input  logic       SDATA,
    input  logic       SLOAD,
    output logic [4:0] TRIM_I_EARLY,
    output logic [4:0] TRIM_I_LATE,
    output logic [4:0] TRIM_Q_EARLY,
    output logic [4:0] TRIM_Q_LATE,
    output logic       RST
);

    localparam logic [19:0] MID_FRAME = 20'h84210;

    logic [19:0] shift;
    logic [19:0] held;

    // shift a frame in, MSB first; a load cycle does not shift
    always_ff @(posedge SCLK or negedge RESET_N) begin
        if (!RESET_N)
            shift <= '0;
        else if (!SLOAD)
            shift <= {shift[18:0], SDATA};
    end

    // update all twenty pins together on the strobe
    always_ff @(posedge SCLK or negedge RESET_N) begin
        if (!RESET_N) begin
            held <= MID_FRAME;
            RST  <= 1'b1;
        end else if (SLOAD) begin
            held <= shift;
            RST  <= 1'b0;
        end
    end

    assign {TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE} = held;

endmodule
