`timescale 1ns / 1ps

module chopctl_reset_tb;

    localparam int HALF_PERIOD = 2500;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic running = 1'b0;

    wire clk_gated, settle, release_on, acquire, transfer, record, record_transfer;

    chopctl dut (
        .clk, .rst_n, .en, .clk_gated, .settle, .release_on, .acquire, .transfer,
        .record, .record_transfer
    );

    always #(HALF_PERIOD) if (running) clk = !clk;

    // an output counts once, however often it is seen unknown
    logic [6:0] unknown = '0;

    task automatic sample();
        logic [6:0] outputs;
        outputs = {clk_gated, settle, release_on, acquire, transfer, record, record_transfer};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endtask

    // reset with no clock yet, in both clock levels, then with the clock running and after
    // its release with en low
    initial begin
        #(HALF_PERIOD / 5);
        rst_n = 1'b0;
        #1 sample();
        #(HALF_PERIOD) sample();
        clk = 1'b1;
        #1 sample();
        #(HALF_PERIOD) sample();

        running = 1'b1;
        repeat (4) begin
            @(posedge clk) #(HALF_PERIOD / 2) sample();
            @(negedge clk) #(HALF_PERIOD / 2) sample();
        end

        @(negedge clk) #(HALF_PERIOD / 3) rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk) #(HALF_PERIOD / 2) sample();
            @(negedge clk) #(HALF_PERIOD / 2) sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
