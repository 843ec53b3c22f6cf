`timescale 1ns / 1ps

module lna_sequencer_reset_tb;

    localparam realtime SETTLE = 10ns;
    localparam int OUTPUTS = 20;

    logic [1:0] band = 2'bxx;
    logic [1:0] gain = 2'bxx;
    logic       test = 1'bx;
    logic       step = 1'bx;
    logic       rst_n = 1'bx;

    logic [OUTPUTS-1:0] outputs;
    string      names [OUTPUTS] = '{"det_en_n", "det_en", "buf_hi_en", "buf_lo_en",
                                    "en_5g2_4", "en_5g2_2", "en_5g2_1", "en_3g5_4", "en_3g5_2", "en_3g5_1",
                                    "en_2g4_4", "en_2g4_2", "en_2g4_1", "en_1g9_4", "en_1g9_2", "en_1g9_1",
                                    "en_5g2", "en_3g5", "en_2g4", "en_1g9"};
    string      label;
    int         unknown_outputs = 0;

    lna_sequencer dut (
        .band(band), .gain(gain), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(outputs[19]), .en_2g4(outputs[18]), .en_3g5(outputs[17]), .en_5g2(outputs[16]),
        .en_1g9_1(outputs[15]), .en_1g9_2(outputs[14]), .en_1g9_4(outputs[13]),
        .en_2g4_1(outputs[12]), .en_2g4_2(outputs[11]), .en_2g4_4(outputs[10]),
        .en_3g5_1(outputs[9]), .en_3g5_2(outputs[8]), .en_3g5_4(outputs[7]),
        .en_5g2_1(outputs[6]), .en_5g2_2(outputs[5]), .en_5g2_4(outputs[4]),
        .buf_lo_en(outputs[3]), .buf_hi_en(outputs[2]),
        .det_en(outputs[1]), .det_en_n(outputs[0])
    );

    task automatic count_unknown();
        #SETTLE;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown: %s is %b, case '%s', at %0t",
                         names[bit_index], outputs[bit_index], label, $realtime);
            end
        end
    endtask

    task automatic pulse_step();
        step = 1'b1;
        #50ns;
        step = 1'b0;
        #50ns;
    endtask

    // RST_N leaves x after time zero so that the reset edge reaches every process
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ns;
        rst_n = 1'b0;
        #100ns;
        test = 1'b1;
        band = 2'b10;
        gain = 2'b11;
        step = 1'b0;
        label = "inputs known, reset asserted";
        count_unknown();

        gain = 2'b10;
        label = "gain moved, reset asserted";
        count_unknown();

        rst_n = 1'b1;
        label = "after reset";
        count_unknown();

        for (int count = 1; count <= 3; count++) begin
            pulse_step();
            label = $sformatf("step %0d after reset", count);
            count_unknown();
        end

        test = 1'b0;
        label = "normal mode after the steps";
        count_unknown();

        for (int code = 0; code < 4; code++) begin
            gain = code;
            label = $sformatf("normal mode, gain code %b", gain);
            count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
