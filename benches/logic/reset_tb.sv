// =============================================================================
// reset_tb.sv  Reset test of the March sequencer: no output X or Z
// =============================================================================
// rst_n starts unknown and falls before the first clock edge, so the
// asynchronous reset alone must clear the outputs. mem_q stays X, as from a
// macro after power-up.

`timescale 1ns / 1ps

module reset_tb;

    localparam int LOG_DEPTH  = 16;
    localparam int INDEX_BITS = $clog2(LOG_DEPTH);
    localparam int PORTS      = 13;

    logic                  clk = 1'b0;
    logic                  rst_n = 1'bx;
    logic                  start = 1'b0;
    logic [1:0]            level = 2'b11;
    logic [7:0]            mem_q = 8'bx;
    logic [INDEX_BITS-1:0] log_index = '0;

    logic                  busy, done;
    logic                  mem_en, mem_we, mem_sleep;
    logic [4:0]            mem_addr;
    logic [7:0]            mem_d;
    logic [1:0]            mem_lvl;
    logic [INDEX_BITS:0]   fail_count;
    logic                  fail_overflow;
    logic [4:0]            log_addr;
    logic [2:0]            log_element;
    logic [7:0]            log_bits;

    march_sequencer #(.LOG_DEPTH(LOG_DEPTH)) dut (
        .clk(clk), .rst_n(rst_n),
        .start(start), .level(level), .busy(busy), .done(done),
        .mem_en(mem_en), .mem_we(mem_we), .mem_addr(mem_addr), .mem_d(mem_d),
        .mem_q(mem_q), .mem_lvl(mem_lvl), .mem_sleep(mem_sleep),
        .fail_count(fail_count), .fail_overflow(fail_overflow),
        .log_index(log_index), .log_addr(log_addr), .log_element(log_element),
        .log_bits(log_bits)
    );

    int unknown [PORTS];
    int checks = 0;

    function automatic logic bad(input logic [7:0] value);
        return ^value === 1'bx;     // any X or Z bit
    endfunction

    // A narrower port is zero-extended to 8 bits, which adds no X; its own X
    // or Z bits stay and make the reduction X.
    task automatic check();
        logic [PORTS-1:0] flags;
        flags = {bad(8'(busy)), bad(8'(done)), bad(8'(mem_en)), bad(8'(mem_we)),
                 bad(8'(mem_addr)), bad(mem_d), bad(8'(mem_lvl)), bad(8'(mem_sleep)),
                 bad(8'(fail_count)), bad(8'(fail_overflow)), bad(8'(log_addr)),
                 bad(8'(log_element)), bad(log_bits)};
        for (int i = 0; i < PORTS; i++)
            if (flags[PORTS-1-i]) unknown[i]++;
        checks++;
    endtask

    initial begin
        for (int i = 0; i < PORTS; i++) unknown[i] = 0;

        #2 rst_n = 1'b0;
        #1 check();                                 // reset without a clock edge
        fork
            forever #5 clk = ~clk;                  // first rising edge at 8 ns
        join_none
        for (int c = 0; c < 8; c++) begin
            @(negedge clk);
            log_index = INDEX_BITS'(2 * c);
            #1 check();
            log_index = INDEX_BITS'(2 * c + 1);
            #1 check();
        end
        @(negedge clk);
        #2 rst_n = 1'b1;                            // release between edges
        check();
        for (int c = 0; c < 8; c++) begin
            @(posedge clk);
            #1 check();
            @(negedge clk);
            #1 check();
        end

        $display("port busy unknown %0d", unknown[0]);
        $display("port done unknown %0d", unknown[1]);
        $display("port mem_en unknown %0d", unknown[2]);
        $display("port mem_we unknown %0d", unknown[3]);
        $display("port mem_addr unknown %0d", unknown[4]);
        $display("port mem_d unknown %0d", unknown[5]);
        $display("port mem_lvl unknown %0d", unknown[6]);
        $display("port mem_sleep unknown %0d", unknown[7]);
        $display("port fail_count unknown %0d", unknown[8]);
        $display("port fail_overflow unknown %0d", unknown[9]);
        $display("port log_addr unknown %0d", unknown[10]);
        $display("port log_element unknown %0d", unknown[11]);
        $display("port log_bits unknown %0d", unknown[12]);
        $display("checks %0d", checks);
        $display("reset test done");
        $finish;
    end

endmodule
