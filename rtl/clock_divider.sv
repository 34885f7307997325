module clock_divider (
    input  logic clk_ref,
    input  logic rst_n,
    output logic clk_logic
);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            clk_logic <= 1'b0;
        else
            clk_logic <= ~clk_logic;

endmodule
