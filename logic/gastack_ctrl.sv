// ------------------------------------------------------------------
// gastack_ctrl.sv   mode sequencer of the antenna switch
// ------------------------------------------------------------------

module gastack_ctrl (
    input  logic CLK,
    input  logic PD,
    input  logic TXEN,
    input  logic RDY,
    input  logic REG,
    output logic EN,
    output logic PEN,
    output logic SLEEP,
    output logic AON,
    output logic AOFF,
    output logic BON,
    output logic BOFF,
    output logic READY
);

    // Two bits, so every code is a state
    localparam logic [1:0] WAKE   = 2'b00;
    localparam logic [1:0] SETTLE = 2'b01;
    localparam logic [1:0] ACTIVE = 2'b11;
    localparam logic [1:0] BREAK  = 2'b10;

    localparam logic [2:0] SETTLE_LAST = 3'd5;  // six clocks in SETTLE
    localparam logic [2:0] BREAK_LAST  = 3'd3;  // four clocks in BREAK

    logic [1:0] rdy_sync, txen_sync;
    logic       reg_sync;
    logic       rdy, txen;

    logic [1:0] state, state_next;
    logic [2:0] count, count_next;
    logic       tx, tx_next;

    logic       a_on, a_off, b_on, b_off, settled;
    logic       a_on_next, a_off_next, b_on_next, b_off_next, settled_next;

    // Sleep entry
    // PD takes both arms to ground at once, while the pump's reservoir
    // still holds NEG, and EN falls and SLEEP rises six clocks later, once
    // the lines have settled. PD low sets the register at once, because
    // the clock exists only while EN is high. It is a shift register and
    // not a counter, so that with PD high any power-up state is flushed to
    // sleep within six clocks; and it holds EN rather than SLEEP, so that an
    // unknown register reads as asleep wherever unknown is taken as 0.
    localparam int SLEEP_CLOCKS = 6;

    logic [SLEEP_CLOCKS-1:0] awake;

    always_ff @(posedge CLK or negedge PD) begin
        if (!PD) begin
            awake <= '1;
        end else begin
            // ~PD is 0 here; a constant would need a tie cell
            awake <= {awake[SLEEP_CLOCKS-2:0], ~PD};
        end
    end

    assign EN    = awake[SLEEP_CLOCKS-1];
    assign SLEEP = ~EN;

    // Synchronisers
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            rdy_sync  <= 2'b00;
            reg_sync  <= 1'b0;
            txen_sync <= 2'b00;
        end else begin
            rdy_sync  <= {rdy_sync[0], RDY};
            reg_sync  <= REG;
            txen_sync <= {txen_sync[0], TXEN};
        end
    end

    assign rdy       = rdy_sync[1];
    assign txen      = txen_sync[1];

    // Next state
    // Any state returns to WAKE, where both arms are off and READY is low,
    // once the rail is lost.
    always_comb begin
        state_next = WAKE;
        count_next = 3'd0;
        tx_next    = tx;

        case (state)
            WAKE: begin
                if (rdy) begin
                    state_next = SETTLE;
                    tx_next    = txen;
                end
            end

            SETTLE: begin
                if (rdy && count >= SETTLE_LAST) begin
                    state_next = ACTIVE;
                end else if (rdy) begin
                    state_next = SETTLE;
                    count_next = count + 3'd1;
                end
            end

            ACTIVE: begin
                if (rdy && txen != tx) begin
                    state_next = BREAK;
                end else if (rdy) begin
                    state_next = ACTIVE;
                end
            end

            BREAK: begin
                if (rdy && count >= BREAK_LAST) begin
                    state_next = SETTLE;
                    tx_next    = ~tx;
                end else if (rdy) begin
                    state_next = BREAK;
                    count_next = count + 3'd1;
                end
            end

            default: ;
        endcase
    end

    // Arm decode
    // The arm that is on leaves through the ground state during BREAK.
    always_comb begin
        a_on_next  = (state_next == SETTLE || state_next == ACTIVE) &&  tx_next;
        b_on_next  = (state_next == SETTLE || state_next == ACTIVE) && !tx_next;
        a_off_next = !a_on_next && !(state_next == BREAK &&  tx_next);
        b_off_next = !b_on_next && !(state_next == BREAK && !tx_next);
        settled_next = state_next == ACTIVE && txen == tx_next;
    end

    // State and registered outputs
    // Reset by PD puts both arms in the ground state.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            state   <= WAKE;
            count   <= 3'd0;
            tx      <= 1'b0;
            a_on    <= 1'b0;
            a_off   <= 1'b0;
            b_on    <= 1'b0;
            b_off   <= 1'b0;
            settled <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            tx      <= tx_next;
            a_on    <= a_on_next;
            a_off   <= a_off_next;
            b_on    <= b_on_next;
            b_off   <= b_off_next;
            settled <= settled_next;
        end
    end

    // Outputs
    // Cross-gated so that no register state, even a random one at power-up,
    // turns both arms on. READY drops at once when TXEN leaves the settled
    // mode, ahead of the synchroniser, so TX is never driven into the shunt,
    // and it needs the detector's RDY itself, so that a register powered up
    // settled cannot raise it before the rail is there.
    assign AON   = a_on & ~b_on;
    assign BON   = b_on & ~a_on;
    assign AOFF  = a_off;
    assign BOFF  = b_off;
    // REG stops the pump at once and restarts it a clock later. Each clock
    // of delay lets the pump carry NEG about 0.02 VDD past the regulation
    // trip. The oscillator's latch takes PEN up only while CLK is low, so an
    // edge of REG at any time ends or starts whole phases.
    assign PEN   = ~(REG | reg_sync | PD);
    assign READY = settled & RDY & ~(TXEN ^ tx);

endmodule
