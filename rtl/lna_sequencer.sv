module lna_sequencer (
    input  logic [1:0] band,
    input  logic       test,
    input  logic       step,
    input  logic       rst_n,
    output logic       en_1g9,
    output logic       en_2g4,
    output logic       en_3g5,
    output logic       en_5g2,
    output logic       cap_lo_en,
    output logic       cap_hi_en,
    output logic       buf_lo_en,
    output logic       buf_hi_en,
    output logic       g_b,
    output logic       g_c,
    output logic       g_d,
    output logic       det_en,
    output logic       det_en_n
);

    logic [3:0] ring;
    logic [3:0] decoded;
    logic [3:0] selected;

    // step ring
    always_ff @(posedge step or negedge rst_n) begin
        if (!rst_n) ring <= 4'b0001;
        else        ring <= {ring[2:0], ring[3]};
    end

    // band decoder
    always_comb begin
        decoded = 4'b0000;
        decoded[band] = 1'b1;
    end

    assign selected = test ? ring : decoded;

    assign en_1g9    = selected[0];
    assign en_2g4    = selected[1];
    assign en_3g5    = selected[2];
    assign en_5g2    = selected[3];
    assign cap_lo_en = selected[0];
    assign cap_hi_en = selected[2];
    assign buf_lo_en = selected[0] | selected[1];
    assign buf_hi_en = selected[2] | selected[3];
    assign g_d       = selected[1];
    assign g_c       = selected[2];
    assign g_b       = selected[3];
    assign det_en    = test;
    assign det_en_n  = !test;

endmodule
