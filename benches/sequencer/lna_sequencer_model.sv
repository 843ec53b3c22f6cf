module lna_sequencer_model (
    input  logic [1:0] band,
    input  logic [1:0] gain,
    input  logic       test,
    input  logic       step,
    input  logic       rst_n,
    output logic       en_1g9,
    output logic       en_2g4,
    output logic       en_3g5,
    output logic       en_5g2,
    output logic       en_1g9_n,
    output logic       en_1g9_1_n,
    output logic       en_1g9_2_n,
    output logic       en_1g9_4_n,
    output logic       en_2g4_n,
    output logic       en_2g4_1_n,
    output logic       en_2g4_2_n,
    output logic       en_2g4_4_n,
    output logic       en_3g5_n,
    output logic       en_3g5_1_n,
    output logic       en_3g5_2_n,
    output logic       en_3g5_4_n,
    output logic       en_5g2_n,
    output logic       en_5g2_1_n,
    output logic       en_5g2_2_n,
    output logic       en_5g2_4_n,
    output logic       buf_lo_en,
    output logic       buf_hi_en,
    output logic       det_en,
    output logic       det_en_n
);

    // Segments on for each band and GAIN pin code, as _4 _2 _1 of the 1.9, 2.4, 3.5 and 5.2 GHz
    // cascodes in turn. The case label is the band index, then the code. A segment is on while its
    // line is low.
    function automatic logic [11:0] segments_on(input logic [1:0] band_index, input logic [1:0] code);
        case ({band_index, code})
            // 1.9 GHz, dump in the 3.5 GHz segments
            4'b00_00: return 12'b111_000_000_000;
            4'b00_01: return 12'b011_000_100_000;
            4'b00_11: return 12'b001_000_110_000;
            4'b00_10: return 12'b000_000_111_000;
            // 2.4 GHz, dump in the 3.5 GHz segments
            4'b01_00: return 12'b000_111_000_000;
            4'b01_01: return 12'b000_011_100_000;
            4'b01_11: return 12'b000_001_110_000;
            4'b01_10: return 12'b000_000_111_000;
            // 3.5 GHz, dump in the 2.4 GHz segments
            4'b10_00: return 12'b000_000_111_000;
            4'b10_01: return 12'b000_100_011_000;
            4'b10_11: return 12'b000_110_001_000;
            4'b10_10: return 12'b000_111_000_000;
            // 5.2 GHz, dump in the 1.9 and 2.4 GHz segments
            4'b11_00: return 12'b000_000_000_111;
            4'b11_01: return 12'b100_100_000_011;
            4'b11_11: return 12'b110_110_000_001;
            4'b11_10: return 12'b111_111_000_000;
            default:  return 12'bx;
        endcase
    endfunction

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
        en_1g9_n  = active != 0;
        en_2g4_n  = active != 1;
        en_3g5_n  = active != 2;
        en_5g2_n  = active != 3;
        {en_1g9_4_n, en_1g9_2_n, en_1g9_1_n, en_2g4_4_n, en_2g4_2_n, en_2g4_1_n,
         en_3g5_4_n, en_3g5_2_n, en_3g5_1_n, en_5g2_4_n, en_5g2_2_n, en_5g2_1_n}
            = ~segments_on(2'(active), test ? 2'b00 : gain);
        buf_lo_en = active < 2;
        buf_hi_en = active >= 2;
        det_en    = test;
        det_en_n  = !test;
    end

endmodule
