module lna_sequencer_model (
    input  logic [1:0] band,
    input  logic       test,
    input  logic       step,
    input  logic       rst_n,
    output logic       en_1g9,
    output logic       en_2g4,
    output logic       en_3g5,
    output logic       en_5g2,
    output logic       buf_lo_en,
    output logic       buf_hi_en,
    output logic       det_en,
    output logic       det_en_n
);

    // band index 0 to 3 for 1.9, 2.4, 3.5 and 5.2 GHz
    int position;
    int active;

    always @(posedge step or negedge rst_n) begin
        if (rst_n == 1'b0) position = 0;
        else               position = (position + 1) % 4;
    end

    always_comb begin
        active    = test ? position : int'(band);
        en_1g9    = active == 0;
        en_2g4    = active == 1;
        en_3g5    = active == 2;
        en_5g2    = active == 3;
        buf_lo_en = active < 2;
        buf_hi_en = active >= 2;
        det_en    = test;
        det_en_n  = !test;
    end

endmodule
