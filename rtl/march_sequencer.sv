// =============================================================================
// march_sequencer.sv  March C- screening sequencer for the macro
// =============================================================================

module march_sequencer #(
    parameter int LOG_DEPTH    = 16,
    parameter int SETTLE_TICKS = 128
) (
    input  logic                         clk,
    input  logic                         rst_n,

    // Run control
    input  logic                         start,
    input  logic [1:0]                   level,
    output logic                         busy,
    output logic                         done,

    // Macro side (CLK of the macro is clk)
    output logic                         mem_en,
    output logic                         mem_we,
    output logic [4:0]                   mem_addr,
    output logic [7:0]                   mem_d,
    input  logic [7:0]                   mem_q,
    output logic [1:0]                   mem_lvl,
    output logic                         mem_sleep,

    // Failure log read-out
    output logic [$clog2(LOG_DEPTH):0]   fail_count,
    output logic                         fail_overflow,
    input  logic [$clog2(LOG_DEPTH)-1:0] log_index,
    output logic [4:0]                   log_addr,
    output logic [2:0]                   log_element,
    output logic [7:0]                   log_bits
);

    localparam int INDEX_BITS  = $clog2(LOG_DEPTH);
    localparam int SETTLE_BITS = $clog2(SETTLE_TICKS + 1);
    localparam int LAST_ELEMENT = 5;

    // -------------------------------------------------------------------------
    // March C- table
    // -------------------------------------------------------------------------
    // M0 up (w0), M1 up (r0 w1), M2 up (r1 w0), M3 down (r0 w1),
    // M4 down (r1 w0), M5 down (r0). The first element may run either way.

    function automatic logic element_down(input logic [2:0] element);
        return element >= 3'd3;
    endfunction

    function automatic logic element_pair(input logic [2:0] element);
        return (element != 3'd0) && (element != 3'd5);
    endfunction

    function automatic logic op_is_read(input logic [2:0] element, input logic op);
        return (element != 3'd0) && !op;
    endfunction

    function automatic logic op_value(input logic [2:0] element, input logic op);
        case (element)
            3'd0:    return 1'b0;
            3'd1:    return op ? 1'b1 : 1'b0;
            3'd2:    return op ? 1'b0 : 1'b1;
            3'd3:    return op ? 1'b1 : 1'b0;
            3'd4:    return op ? 1'b0 : 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Run state
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SETTLE, RUN, DRAIN} state_t;

    state_t                 state;
    logic [SETTLE_BITS-1:0] settle;
    logic [2:0]             element;
    logic                   op;
    logic [4:0]             addr;

    logic last_op, last_addr;
    assign last_op   = op || !element_pair(element);
    assign last_addr = element_down(element) ? (addr == 5'd0) : (addr == 5'd31);

    // Read pipeline: stage 0 is issued, stage 1 is captured by the macro, and
    // Q is compared one edge later.
    logic       read_valid [2];
    logic [4:0] read_addr  [2];
    logic [2:0] read_elem  [2];
    logic       read_value [2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            settle   <= '0;
            element  <= '0;
            op       <= 1'b0;
            addr     <= '0;
            mem_en   <= 1'b0;
            mem_we   <= 1'b0;
            mem_addr <= '0;
            mem_d    <= '0;
            mem_lvl  <= 2'b00;
            done     <= 1'b0;
        end else begin
            mem_en <= 1'b0;
            mem_we <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        mem_lvl <= level;
                        settle  <= SETTLE_BITS'(SETTLE_TICKS);
                        done    <= 1'b0;
                        state   <= SETTLE;
                    end
                end

                // No access until VWL has settled at the new code
                SETTLE: begin
                    if (settle == '0) begin
                        element <= 3'd0;
                        op      <= 1'b0;
                        addr    <= 5'd0;
                        state   <= RUN;
                    end else begin
                        settle <= settle - 1'b1;
                    end
                end

                RUN: begin
                    mem_en   <= 1'b1;
                    mem_we   <= !op_is_read(element, op);
                    mem_addr <= addr;
                    mem_d    <= {8{op_value(element, op)}};

                    if (!last_op) begin
                        op <= 1'b1;
                    end else begin
                        op <= 1'b0;
                        if (!last_addr) begin
                            addr <= element_down(element) ? addr - 1'b1 : addr + 1'b1;
                        end else if (element == 3'(LAST_ELEMENT)) begin
                            state <= DRAIN;
                        end else begin
                            element <= element + 1'b1;
                            addr    <= element_down(element + 1'b1) ? 5'd31 : 5'd0;
                        end
                    end
                end

                // Last read still in the pipeline. LVL goes back to the VDD
                // code, which settles through the bypass within one cycle.
                DRAIN: begin
                    if (!read_valid[0] && !read_valid[1]) begin
                        mem_lvl <= 2'b00;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy      = (state != IDLE);
    assign mem_sleep = 1'b0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 2; i++) begin
                read_valid[i] <= 1'b0;
                read_addr[i]  <= '0;
                read_elem[i]  <= '0;
                read_value[i] <= 1'b0;
            end
        end else begin
            read_valid[0] <= (state == RUN) && op_is_read(element, op);
            read_addr[0]  <= addr;
            read_elem[0]  <= element;
            read_value[0] <= op_value(element, op);
            read_valid[1] <= read_valid[0];
            read_addr[1]  <= read_addr[0];
            read_elem[1]  <= read_elem[0];
            read_value[1] <= read_value[0];
        end
    end

    // -------------------------------------------------------------------------
    // Failure log
    // -------------------------------------------------------------------------
    // One entry for each failing address: the element and the wrong bits of
    // its first failing read. Later failures at a logged address are dropped.

    logic [7:0]            mismatch;
    logic [31:0]           logged;
    logic [4:0]            entry_addr [LOG_DEPTH];
    logic [2:0]            entry_elem [LOG_DEPTH];
    logic [7:0]            entry_bits [LOG_DEPTH];
    logic                  record;

    assign mismatch = mem_q ^ {8{read_value[1]}};
    assign record   = read_valid[1] && (mismatch != '0) && !logged[read_addr[1]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            logged        <= '0;
            fail_count    <= '0;
            fail_overflow <= 1'b0;
            for (int i = 0; i < LOG_DEPTH; i++) begin
                entry_addr[i] <= '0;
                entry_elem[i] <= '0;
                entry_bits[i] <= '0;
            end
        end else if (state == IDLE && start) begin
            logged        <= '0;
            fail_count    <= '0;
            fail_overflow <= 1'b0;
        end else if (record) begin
            logged[read_addr[1]] <= 1'b1;
            if (fail_count < (INDEX_BITS+1)'(LOG_DEPTH)) begin
                entry_addr[fail_count[INDEX_BITS-1:0]] <= read_addr[1];
                entry_elem[fail_count[INDEX_BITS-1:0]] <= read_elem[1];
                entry_bits[fail_count[INDEX_BITS-1:0]] <= mismatch;
                fail_count <= fail_count + 1'b1;
            end else begin
                fail_overflow <= 1'b1;
            end
        end
    end

    // Entries past fail_count read as zero, not as an earlier run's
    logic entry_valid;
    assign entry_valid = (INDEX_BITS+1)'(log_index) < fail_count;

    assign log_addr    = entry_valid ? entry_addr[log_index] : '0;
    assign log_element = entry_valid ? entry_elem[log_index] : '0;
    assign log_bits    = entry_valid ? entry_bits[log_index] : '0;

`ifndef SYNTHESIS
    // An unknown Q would compare as a pass
    always @(posedge clk) begin
        if (rst_n && read_valid[1] && $isunknown(mem_q))
            $error("march_sequencer: Q unknown at the compare of address %0d", read_addr[1]);
    end
`endif

endmodule
