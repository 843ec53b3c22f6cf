module lna_sequencer (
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

    logic [1:0] count;
    logic [3:0] decoded;
    logic [3:0] counted;
    logic [3:0] selected;
    logic [1:0] code;
    logic [2:0] loaded;
    logic [2:0] segment_1g9;
    logic [2:0] segment_2g4;
    logic [2:0] segment_3g5;
    logic [2:0] segment_5g2;

    // STEP clocks the counter in either mode, so test mode is entered with RST_N asserted.
    always_ff @(posedge step or negedge rst_n) begin
        if (!rst_n) count <= 2'b00;
        else        count <= {count[0], !count[1]};
    end

    // band decoder
    assign decoded[0] = !band[1] && !band[0];
    assign decoded[1] = !band[1] &&  band[0];
    assign decoded[2] =  band[1] && !band[0];
    assign decoded[3] =  band[1] &&  band[0];

    // count decoder, Johnson order 00 01 11 10
    assign counted[0] = !count[1] && !count[0];
    assign counted[1] = !count[1] &&  count[0];
    assign counted[2] =  count[1] &&  count[0];
    assign counted[3] =  count[1] && !count[0];

    assign selected = test ? counted : decoded;

    // Gray gain code 00 01 11 10 for 0, 6, 12 and 18 dB, full gain in test mode.
    // Each step moves one segment of the active band, of four, two or one eighths, to the dump.
    assign code = test ? 2'b00 : gain;
    assign loaded[0] = !code[1] || code[0];
    assign loaded[1] = !code[1];
    assign loaded[2] = !code[1] && !code[0];

    // segments on the load, or on the dump for a band of the other load, the first eighth on with its band
    // The 1.9 and 2.4 GHz bands dump into the 3.5 GHz cascode, the 3.5 GHz band into the 2.4 GHz one,
    // and the 5.2 GHz band, twice as wide, into both low-band cascodes.
    assign segment_1g9 = ({3{selected[0]}} & loaded) | ({3{selected[3]}} & ~loaded);
    assign segment_2g4 = ({3{selected[1]}} & loaded) | ({3{selected[2] || selected[3]}} & ~loaded);
    assign segment_3g5 = ({3{selected[2]}} & loaded) | ({3{selected[0] || selected[1]}} & ~loaded);
    assign segment_5g2 = {3{selected[3]}} & loaded;

    lna_sequencer_drive drive_1g9 (.a(selected[0]), .y(en_1g9));
    lna_sequencer_drive drive_2g4 (.a(selected[1]), .y(en_2g4));
    lna_sequencer_drive drive_3g5 (.a(selected[2]), .y(en_3g5));
    lna_sequencer_drive drive_5g2 (.a(selected[3]), .y(en_5g2));

    lna_sequencer_segment_drive drive_1g9_0 (.a(selected[0]), .y_n(en_1g9_n));
    lna_sequencer_segment_drive drive_2g4_0 (.a(selected[1]), .y_n(en_2g4_n));
    lna_sequencer_segment_drive drive_3g5_0 (.a(selected[2]), .y_n(en_3g5_n));
    lna_sequencer_segment_drive drive_5g2_0 (.a(selected[3]), .y_n(en_5g2_n));
    lna_sequencer_segment_drive drive_1g9_1 (.a(segment_1g9[0]), .y_n(en_1g9_1_n));
    lna_sequencer_segment_drive drive_1g9_2 (.a(segment_1g9[1]), .y_n(en_1g9_2_n));
    lna_sequencer_segment_drive drive_1g9_4 (.a(segment_1g9[2]), .y_n(en_1g9_4_n));
    lna_sequencer_segment_drive drive_2g4_1 (.a(segment_2g4[0]), .y_n(en_2g4_1_n));
    lna_sequencer_segment_drive drive_2g4_2 (.a(segment_2g4[1]), .y_n(en_2g4_2_n));
    lna_sequencer_segment_drive drive_2g4_4 (.a(segment_2g4[2]), .y_n(en_2g4_4_n));
    lna_sequencer_segment_drive drive_3g5_1 (.a(segment_3g5[0]), .y_n(en_3g5_1_n));
    lna_sequencer_segment_drive drive_3g5_2 (.a(segment_3g5[1]), .y_n(en_3g5_2_n));
    lna_sequencer_segment_drive drive_3g5_4 (.a(segment_3g5[2]), .y_n(en_3g5_4_n));
    lna_sequencer_segment_drive drive_5g2_1 (.a(segment_5g2[0]), .y_n(en_5g2_1_n));
    lna_sequencer_segment_drive drive_5g2_2 (.a(segment_5g2[1]), .y_n(en_5g2_2_n));
    lna_sequencer_segment_drive drive_5g2_4 (.a(segment_5g2[2]), .y_n(en_5g2_4_n));

    assign buf_lo_en = test ? !count[1] : !band[1];
    assign buf_hi_en = test ?  count[1] :  band[1];
    assign det_en    = test;
    assign det_en_n  = !test;

endmodule

// Synthesis maps each drive to a strong kit buffer, because one enable net carries the wide gates of
// the input switches and, through their feeds, of the tank switches.
module lna_sequencer_drive (
    input  logic a,
    output logic y
);
    assign y = a;
endmodule

// Each cascode segment's gate is pulled up by a PMOS from its line, so the lines are active low and
// end in an inverter, which a single small PMOS gate needs no more than.
module lna_sequencer_segment_drive (
    input  logic a,
    output logic y_n
);
    assign y_n = !a;
endmodule
