module crossing_counter #(
    parameter int WIDTH = 12
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             count_enable,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // source domain
    // the count holds unless count_enable is high, so one unknown cycle of the input leaves it known
    assign binary_next = binary + {{(WIDTH-1){1'b0}}, 1'b1};

    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else if (count_enable) begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

    // logic domain
    synchroniser #(.WIDTH(WIDTH)) gray_crossing (
        .clk(clk),
        .rst_n(rst_n),
        .in(gray),
        .out(gray_sync)
    );

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;

endmodule
