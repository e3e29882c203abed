// Trim register reset test

`timescale 1ns / 1ps

module reset_tb;

    logic RESET_N = 1'bx;
    logic SCLK = 1'bx;
    logic SLOAD = 1'bx;
    wire SDATA;
    logic [4:0] TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE;
    logic RST;

    cherm_trim dut (.*);

    int unknown_outputs;

    function automatic int unknown_bits();
        logic [20:0] outputs;
        int count;
        outputs = {TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE, RST};
        count = 0;
        for (int index = 0; index < 21; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        return count;
    endfunction

    // add the unknown output bits at one sample to the figure
    task automatic sample(string step);
        int count;
        count = unknown_bits();
        unknown_outputs += count;
        $display("reset_tb: %s, %0d unknown output bits (%b %b %b %b RST %b)", step, count,
                 TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE, RST);
    endtask

    initial begin
        // power up with every input unknown and SDATA floating
        #10ns;
        $display("reset_tb: before reset, %0d unknown output bits, not counted", unknown_bits());

        // assert reset alone
        RESET_N = 1'b0;
        #10ns;
        sample("reset asserted, other inputs unknown");

        // run SCLK through unknown and known levels in reset
        SCLK = 1'b0;
        #10ns;
        SCLK = 1'b1;
        #10ns;
        SCLK = 1'bx;
        #10ns;
        SCLK = 1'b1;
        #10ns;
        sample("reset held over SCLK edges, SLOAD unknown");

        // release with SCLK idle low
        SCLK = 1'b0;
        #10ns;
        RESET_N = 1'b1;
        #1ns;
        sample("reset released, SCLK idle");
        #1us;
        sample("1 us after release, SCLK idle");

        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
