// arkgap test-access register

module tar (
    input  logic       tck,
    input  logic       trst_n,
    input  logic       tdi,
    input  logic       tupd,
    output logic       tdo,
    output logic       test_en,
    output logic [6:0] trim
);

    localparam logic [7:0] RESET_WORD = 8'b0_1000000;

    logic [7:0] shift;

    // Shift register, test_en first in, trim[0] last
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            shift <= RESET_WORD;
        end else if (!tupd) begin
            shift <= {shift[6:0], tdi};
        end
    end

    // Update register: the trim pins move only here
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            {test_en, trim} <= RESET_WORD;
        end else if (tupd) begin
            {test_en, trim} <= shift;
        end
    end

    assign tdo = shift[7];

endmodule
