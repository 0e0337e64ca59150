// ------------------------------------------------------------------
// gastack_ctrl_model.sv   reference model of the mode sequencer
// ------------------------------------------------------------------

package gastack_ctrl_model_pkg;

    typedef enum int {WAKE, SETTLE, ACTIVE, BREAK} mode_t;

    localparam int SETTLE_CLOCKS = 6;
    localparam int BREAK_CLOCKS  = 4;
    localparam int SLEEP_CLOCKS  = 6;

    // Arm outputs as (on, off); ground is neither
    typedef struct packed {
        logic a_on, a_off, b_on, b_off;
    } arms_t;

    // Arms of each mode, as {A on, A off, B on, B off}
    localparam arms_t TX_ARMS     = 4'b1001;
    localparam arms_t RX_ARMS     = 4'b0110;
    localparam arms_t WAKE_ARMS   = 4'b0101;
    localparam arms_t BREAK_TX    = 4'b0001;   // arm A at ground
    localparam arms_t BREAK_RX    = 4'b0100;   // arm B at ground
    localparam arms_t GROUND_ARMS = 4'b0000;

    // Pin values seen by the controller
    typedef struct packed {
        logic pd, txen, rdy, regulate;
    } pins_t;

    typedef struct packed {
        logic en, pen, sleep, aon, aoff, bon, boff, ready;
    } outputs_t;

    // Everything the controller holds, as the bench deposits it
    typedef struct packed {
        mode_t      mode;
        int         clocks;     // clocks spent in SETTLE or BREAK, this one counted
        logic       path;       // 1 for TX (arm A), 0 for RX (arm B)
        arms_t      arms;
        logic       ready;      // settled in the mode that TXEN asks for
        logic [1:0] rdy_seen;   // [1] is the synchronised RDY
        logic [1:0] txen_seen;
        logic       reg_seen;
    } held_t;

    function automatic arms_t arms_of(mode_t mode, logic path);
        case (mode)
            WAKE:           return WAKE_ARMS;
            SETTLE, ACTIVE: return path ? TX_ARMS : RX_ARMS;
            // the arm that was on goes to ground, the other stays off
            default:        return path ? BREAK_TX : BREAK_RX;
        endcase
    endfunction

    // Icarus reads a bit of a class property wrongly and cannot take a
    // member of one, so each property is copied to a local first.
    class gastack_ctrl_model;

        mode_t      mode;
        int         clocks;
        logic       path;
        arms_t      arms;
        logic       ready;
        logic [1:0] rdy_seen, txen_seen;
        logic       reg_seen;
        int         asleep;     // clocks since PD rose
        logic       pd;

        function new();
            pd = 1;
            power_down();
            asleep = SLEEP_CLOCKS;
        endfunction

        // PD high clears the mode at once, without a clock
        function void power_down();
            mode      = WAKE;
            clocks    = 0;
            path      = 0;
            arms      = GROUND_ARMS;
            ready     = 0;
            rdy_seen  = '0;
            txen_seen = '0;
            reg_seen  = 0;
        endfunction

        function void load(held_t start);
            mode      = start.mode;
            clocks    = start.clocks;
            path      = start.path;
            arms      = start.arms;
            ready     = start.ready;
            rdy_seen  = start.rdy_seen;
            txen_seen = start.txen_seen;
            reg_seen  = start.reg_seen;
            pd        = 0;
            asleep    = 0;
        endfunction

        function void set_pd(logic level);
            pd = level;
            if (pd) power_down();
            else    asleep = 0;
        endfunction

        function void enter(mode_t next);
            mode   = next;
            clocks = 1;
        endfunction

        // One rising edge of CLK, with the pins as they stood before it
        function void clock(pins_t pins);
            logic [1:0] rdy_pair, txen_pair;
            logic       rdy, txen;

            if (pd) begin
                if (asleep < SLEEP_CLOCKS) asleep++;
                return;
            end

            rdy_pair  = rdy_seen;
            txen_pair = txen_seen;
            rdy       = rdy_pair[1];
            txen      = txen_pair[1];

            if (!rdy) begin
                mode   = WAKE;
                clocks = 0;
            end else begin
                case (mode)
                    WAKE: begin
                        path = txen;
                        enter(SETTLE);
                    end
                    SETTLE:
                        if (clocks >= SETTLE_CLOCKS) enter(ACTIVE);
                        else clocks++;
                    ACTIVE:
                        if (txen != path) enter(BREAK);
                    BREAK:
                        if (clocks >= BREAK_CLOCKS) begin
                            path = !path;
                            enter(SETTLE);
                        end else begin
                            clocks++;
                        end
                endcase
            end

            arms  = arms_of(mode, path);
            ready = mode == ACTIVE && txen == path;

            rdy_seen  = {rdy_pair[0], pins.rdy};
            txen_seen = {txen_pair[0], pins.txen};
            reg_seen  = pins.regulate;
        endfunction

        function outputs_t outputs(pins_t pins);
            outputs_t out;
            arms_t    held = arms;
            out.en    = !pd || asleep < SLEEP_CLOCKS;
            out.sleep = !out.en;
            out.pen   = !(pins.regulate || reg_seen || pins.pd);
            // never both arms on, whatever the registers hold
            out.aon   = held.a_on && !held.b_on;
            out.bon   = held.b_on && !held.a_on;
            out.aoff  = held.a_off;
            out.boff  = held.b_off;
            out.ready = ready && pins.rdy && pins.txen == path;
            return out;
        endfunction

    endclass

endpackage
