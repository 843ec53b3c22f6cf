module lna_sequencer (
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

    logic [1:0] count;
    logic [3:0] decoded;
    logic [3:0] counted;
    logic [3:0] selected;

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

    lna_sequencer_drive drive_1g9 (.a(selected[0]), .y(en_1g9));
    lna_sequencer_drive drive_2g4 (.a(selected[1]), .y(en_2g4));
    lna_sequencer_drive drive_3g5 (.a(selected[2]), .y(en_3g5));
    lna_sequencer_drive drive_5g2 (.a(selected[3]), .y(en_5g2));

    assign buf_lo_en = test ? !count[1] : !band[1];
    assign buf_hi_en = test ?  count[1] :  band[1];
    assign det_en    = test;
    assign det_en_n  = !test;

endmodule

// Synthesis maps each drive to a strong kit buffer, because one enable net carries several
// analog gate networks that a small logic gate would switch in tens of ns.
module lna_sequencer_drive (
    input  logic a,
    output logic y
);
    assign y = a;
endmodule
