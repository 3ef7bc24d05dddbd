// Reset testbench with the divider clock stopped
`timescale 1ns / 1ps

module reset_bench;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb = 1'b0, up = 1'b0, dn = 1'b0, standby = 1'b0;
    logic [2:0]  bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_read_data;
    logic        en, en_bias, rst_pfd, rst_div, hold, boost, out_en, lock;
    logic [1:0]  preset;
    logic [2:0]  trim, tail;
    logic [3:0]  coarse_code, medium_code;
    logic [4:0]  modulus;
    int          unknown_outputs = 0;

    always #5 ref_clk = ~ref_clk;

    pll_control dut (.*);

    // Count outputs with any unknown bit, each signal alone because Icarus
    // reports every concatenation as unknown
    task automatic count_unknown(input string when);
        int count;
        count = 0;
        if ($isunknown(bus_read_data)) begin count++; $display("reset bench: bus_read_data %b %s", bus_read_data, when); end
        if ($isunknown(en))            begin count++; $display("reset bench: en %b %s", en, when); end
        if ($isunknown(en_bias))       begin count++; $display("reset bench: en_bias %b %s", en_bias, when); end
        if ($isunknown(rst_pfd))       begin count++; $display("reset bench: rst_pfd %b %s", rst_pfd, when); end
        if ($isunknown(rst_div))       begin count++; $display("reset bench: rst_div %b %s", rst_div, when); end
        if ($isunknown(preset))        begin count++; $display("reset bench: preset %b %s", preset, when); end
        if ($isunknown(hold))          begin count++; $display("reset bench: hold %b %s", hold, when); end
        if ($isunknown(boost))         begin count++; $display("reset bench: boost %b %s", boost, when); end
        if ($isunknown(trim))          begin count++; $display("reset bench: trim %b %s", trim, when); end
        if ($isunknown(tail))          begin count++; $display("reset bench: tail %b %s", tail, when); end
        if ($isunknown(coarse_code))   begin count++; $display("reset bench: coarse_code %b %s", coarse_code, when); end
        if ($isunknown(medium_code))   begin count++; $display("reset bench: medium_code %b %s", medium_code, when); end
        if ($isunknown(modulus))       begin count++; $display("reset bench: modulus %b %s", modulus, when); end
        if ($isunknown(out_en))        begin count++; $display("reset bench: out_en %b %s", out_en, when); end
        if ($isunknown(lock))          begin count++; $display("reset bench: lock %b %s", lock, when); end
        $display("reset bench: %0d unknown outputs %s", count, when);
        unknown_outputs += count;
    endtask

    initial begin
        // Drive reset from unknown so that it makes a falling edge
        rst_n = 1'b0;
        #95;
        count_unknown("in reset");
        rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);
        #1 count_unknown("100 cycles after reset");

        // Enable with the divider still stopped, then read STATUS
        @(negedge ref_clk);
        bus_write      = 1'b1;
        bus_write_data = 16'h0001;
        @(negedge ref_clk);
        bus_write   = 1'b0;
        bus_address = 3'd4;
        repeat (3000) @(posedge ref_clk);
        #1 count_unknown("3000 cycles after enable");
        $display("reset bench: state %0d, STATUS %h", dut.state, bus_read_data);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
