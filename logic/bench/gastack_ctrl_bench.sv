// ------------------------------------------------------------------
// gastack_ctrl_bench.sv   self-checking testbench of the controller
// ------------------------------------------------------------------
`timescale 1ns/1ps

module gastack_ctrl_bench;
    import gastack_ctrl_model_pkg::*;

    localparam real PERIOD      = 20.0;
    localparam int  SAFE_CLOCKS = 4;     // any start is safe by then
    localparam int  SHOWN       = 40;    // failures printed in full

    logic CLK = 0, PD = 1, TXEN = 0, RDY = 0, REG = 0;
    wire  EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY;

    gastack_ctrl dut (.*);

    gastack_ctrl_model model = new();

    // ==================================================================
    // Bookkeeping
    // ==================================================================
    integer seed = 20261222;
    int     failures, samples, cases;
    string  case_name;
    logic [7:0] unknown;                 // outputs ever unknown while checked

    bit     checking;                    // samples are judged
    bit     random_start;                // registers deposited at random
    int     clocks;                      // edges since the case started
    int     asleep_clocks;               // edges since PD rose
    arms_t  config_seen;
    int     config_clocks;               // edges since the arm outputs last changed
    bit     history;                     // the arms have been seen without an arm on

    typedef enum int {TXEN_EDGE, RDY_LOST, RDY_GLITCH, PD_SHORT, PD_LONG} event_t;

    // Events applied in each mode, by kind
    int     covered [PD_LONG + 1][BREAK + 1];

    function automatic void fail(string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0t ns, %s: %s (PD %b TXEN %b RDY %b REG %b, EN %b PEN %b SLEEP %b AON %b AOFF %b BON %b BOFF %b READY %b)",
                     $realtime, case_name, what, PD, TXEN, RDY, REG,
                     EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY);
    endfunction

    function automatic pins_t pins();
        return {PD, TXEN, RDY, REG};
    endfunction

    function automatic pins_t pin_values(logic pd, logic txen, logic rdy, logic regulate);
        return {pd, txen, rdy, regulate};
    endfunction

    function automatic outputs_t seen();
        return {EN, PEN, SLEEP, AON, AOFF, BON, BOFF, READY};
    endfunction

    function automatic arms_t arms_seen();
        return {AON, AOFF, BON, BOFF};
    endfunction

    // Both arms on is judged at every change, not only at the samples
    always @(AON or BON)
        if (checking && AON === 1'b1 && BON === 1'b1)
            fail("both arms on");

    // ==================================================================
    // Checks at a sample
    // ==================================================================
    function automatic bit legal(arms_t arms);
        return arms === TX_ARMS || arms === RX_ARMS || arms === WAKE_ARMS
            || arms === BREAK_TX || arms === BREAK_RX || arms === GROUND_ARMS;
    endfunction

    function automatic bit idle(arms_t arms);
        return arms === WAKE_ARMS || arms === BREAK_TX || arms === BREAK_RX || arms === GROUND_ARMS;
    endfunction

    task automatic sample();
        outputs_t got, expected;
        arms_t    arms;
        bit       settled_in;

        if (!checking) return;
        samples++;
        got      = seen();
        expected = model.outputs(pins());
        arms     = arms_seen();

        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (got[bit_index] !== 1'b0 && got[bit_index] !== 1'b1) begin
                unknown[bit_index] = 1;
                fail("unknown output");
            end

        // reference model
        if (got !== expected)
            fail($sformatf("outputs %b against the model's %b (EN PEN SLEEP AON AOFF BON BOFF READY)",
                           got, expected));

        // arm history
        if (arms !== config_seen) begin
            config_seen   = arms;
            config_clocks = 0;
        end
        // A start is only known once the controller has taken the arms
        // through wake, a break or sleep by itself.
        if (clocks > 0 && idle(arms)) history = 1;

        if (AON === 1'b1 && BON === 1'b1) fail("both arms on");
        if (SLEEP !== !EN) fail("SLEEP is not the inverse of EN");

        // sleep entry
        if (PD) begin
            if (arms !== GROUND_ARMS) fail("an arm not at ground with PD high");
            if (READY !== 1'b0) fail("READY high with PD high");
            if (PEN !== 1'b0) fail("PEN high with PD high");
            if (asleep_clocks >= SLEEP_CLOCKS && EN !== 1'b0)
                fail($sformatf("EN still high %0d clocks after PD rose", asleep_clocks));
        end

        // safe within four clocks of any start
        if (!random_start || clocks >= SAFE_CLOCKS) begin
            if (!legal(arms)) fail("arm outputs in no mode of the switch");
            if (READY === 1'b1) begin
                settled_in = (TXEN ? arms === TX_ARMS : arms === RX_ARMS);
                if (!RDY) fail("READY high without RDY");
                if (!settled_in) fail("READY high with the arms not in the mode TXEN selects");
                if (settled_in && history && config_clocks < SETTLE_CLOCKS)
                    fail($sformatf("READY high %0d clocks after the arms changed", config_clocks));
            end
        end
    endtask

    // ==================================================================
    // Clock and pins
    // ==================================================================
    // A period is the rising edge, a sample, the falling edge with the
    // next pin values, and a sample. The pins never move near a rising
    // edge, so the reference model sees what the flops see.
    task automatic rise();
        CLK = 1;
        model.clock(pins());
        clocks++;
        config_clocks++;
        if (PD) asleep_clocks++;
        #(PERIOD / 4) sample();
        #(PERIOD / 4) CLK = 0;
    endtask

    task automatic apply(pins_t next);
        if (next.pd && !PD) asleep_clocks = 0;
        {PD, TXEN, RDY, REG} = {next.pd, next.txen, next.rdy, next.regulate};
        model.set_pd(PD);
        #(PERIOD / 4) sample();
        #(PERIOD / 4);
    endtask

    task automatic cycle(pins_t next);
        rise();
        apply(next);
    endtask

    task automatic hold(int count);
        repeat (count) cycle(pins());
    endtask

    // Sleep, held long enough for the sleep register to flush
    task automatic sleep();
        pins_t next = pins();
        next.pd = 1;
        cycle(next);
        hold(SLEEP_CLOCKS + 2);
    endtask

    // ==================================================================
    // Random starts
    // ==================================================================
    // Every register is set as the case asks, PD low. The mapped netlist
    // has no register to write, so its flops are loaded through their D
    // pins in two clocks, the synchronisers' first stages from the pins.
    function automatic logic [1:0] code_of(mode_t mode);
        case (mode)
            WAKE:   return 2'b00;
            SETTLE: return 2'b01;
            ACTIVE: return 2'b11;
            BREAK:  return 2'b10;
        endcase
    endfunction

    // A force takes static values, so the start is held here
    held_t      start;
    logic [1:0] start_code;
    logic [2:0] start_count;

    task automatic deposit(pins_t first);
        start_code = code_of(start.mode);
        checking   = 0;
`ifdef NETLIST
        force dut.state_next   = start_code;
        force dut.count_next   = start_count;
        force dut.tx_next      = start.path;
        force dut.a_on_next    = start.arms.a_on;
        force dut.a_off_next   = start.arms.a_off;
        force dut.b_on_next    = start.arms.b_on;
        force dut.b_off_next   = start.arms.b_off;
        force dut.settled_next = start.ready;
        apply(pin_values(0, start.txen_seen[1], start.rdy_seen[1], 0));
        rise();
        apply(pin_values(0, start.txen_seen[0], start.rdy_seen[0], start.reg_seen));
        rise();
        release dut.state_next;
        release dut.count_next;
        release dut.tx_next;
        release dut.a_on_next;
        release dut.a_off_next;
        release dut.b_on_next;
        release dut.b_off_next;
        release dut.settled_next;
`else
        apply(pin_values(0, first.txen, first.rdy, first.regulate));
        force dut.state     = start_code;
        force dut.count     = start_count;
        force dut.tx        = start.path;
        force dut.a_on      = start.arms.a_on;
        force dut.a_off     = start.arms.a_off;
        force dut.b_on      = start.arms.b_on;
        force dut.b_off     = start.arms.b_off;
        force dut.settled   = start.ready;
        force dut.rdy_sync  = start.rdy_seen;
        force dut.txen_sync = start.txen_seen;
        force dut.reg_sync  = start.reg_seen;
        #0;
        release dut.state;
        release dut.count;
        release dut.tx;
        release dut.a_on;
        release dut.a_off;
        release dut.b_on;
        release dut.b_off;
        release dut.settled;
        release dut.rdy_sync;
        release dut.txen_sync;
        release dut.reg_sync;
`endif
        model.load(start);
        clocks        = 0;
        random_start  = 1;
        history       = 0;
        config_seen   = arms_seen();
        config_clocks = 0;
        checking      = 1;
        apply(first);
    endtask

    function automatic bit coin(int one_in);
        return ($random(seed) & 32'h7fffffff) % one_in == 0;
    endfunction

    task automatic random_case(mode_t mode, int code_count, int variant);
        pins_t next;

        start.mode      = mode;
        start_count     = code_count;
        start.clocks    = code_count + 1;
        start.path      = coin(2);
        start.arms      = 4'($random(seed));
        start.ready     = coin(2);
        start.rdy_seen  = 2'($random(seed));
        start.txen_seen = 2'($random(seed));
        start.reg_seen  = coin(2);
        // The first variant holds both arms on, which only the output
        // decode keeps from the pins.
        if (variant == 0) {start.arms.a_on, start.arms.b_on} = 2'b11;
        next = pin_values(0, coin(2), variant != 1 || coin(2), coin(2));

        case_name = $sformatf("random start %s, count %0d, variant %0d", mode.name(), code_count, variant);
        cases++;
        deposit(next);

        repeat (24) begin
            if (coin(8)) next.txen = !next.txen;
            if (coin(10)) next.rdy = !next.rdy;
            if (coin(3)) next.regulate = !next.regulate;
            cycle(next);
        end
        sleep();
    endtask

    // ==================================================================
    // Directed sequences from sleep
    // ==================================================================
    // PD falls at clock 0 and RDY rises at clock 3; TXEN changes at clock
    // 20, once the first mode has settled, so the sequence runs through
    // wake, settle, active, a break and the second settle. One event is
    // applied at each clock of it in turn.
    localparam int RDY_CLOCK    = 3;
    localparam int CHANGE_CLOCK = 20;
    localparam int SEQUENCE     = 40;

    task automatic directed_case(event_t kind, int at, logic txen);
        pins_t next = pin_values(0, txen, 0, 0);
        int    restore = -1;

        case_name = $sformatf("%s at clock %0d, TXEN %b", kind.name(), at, txen);
        cases++;
        random_start = 0;
        history      = 1;
        clocks       = 0;
        checking     = 1;

        for (int clock = 0; clock < SEQUENCE || clock <= restore; clock++) begin
            if (clock == RDY_CLOCK) next.rdy = 1;
            if (clock == CHANGE_CLOCK) next.txen = !next.txen;
            // REG follows a plain regulation pattern
            next.regulate = clock % 7 >= 5;

            if (clock == at) begin
                covered[kind][model.mode]++;
                case (kind)
                    TXEN_EDGE:  next.txen = !next.txen;
                    RDY_LOST:   begin next.rdy = 0; restore = at + 3; end
                    RDY_GLITCH: begin next.rdy = 0; restore = at + 1; end
                    PD_SHORT:   begin next.pd = 1; restore = at + 2; end
                    PD_LONG:    begin next.pd = 1; restore = at + SLEEP_CLOCKS + 3; end
                endcase
            end
            if (clock == restore) begin
                next.pd = 0;
                if (clock >= RDY_CLOCK) next.rdy = 1;
            end

            if (clock == 0) apply(next);
            else cycle(next);
        end

        hold(SETTLE_CLOCKS + BREAK_CLOCKS + 8);
        if (READY !== 1'b1 || (TXEN ? arms_seen() !== TX_ARMS : arms_seen() !== RX_ARMS))
            fail("not settled in the mode TXEN selects at the end");
        sleep();
    endtask

    // ==================================================================
    // Cases
    // ==================================================================
    initial begin
        unknown = '0;

        // Power-up with PD high; judged by the reset test, not here
        checking = 0;
        hold(SLEEP_CLOCKS + 2);
        asleep_clocks = SLEEP_CLOCKS + 2;

        for (int kind = TXEN_EDGE; kind <= PD_LONG; kind++)
            for (int at = 1; at < SEQUENCE - 4; at++)
                for (int txen = 0; txen < 2; txen++)
                    directed_case(event_t'(kind), at, txen);

        for (int mode = WAKE; mode <= BREAK; mode++)
            for (int count = 0; count < 8; count++)
                for (int variant = 0; variant < 4; variant++)
                    random_case(mode_t'(mode), count, variant);

        // Every event must have met every mode
        for (int kind = TXEN_EDGE; kind <= PD_LONG; kind++)
            for (int mode = WAKE; mode <= BREAK; mode++) begin
                event_t kind_name;
                mode_t  mode_name;
                kind_name = event_t'(kind);
                mode_name = mode_t'(mode);
                if (covered[kind][mode] == 0) begin
                    case_name = "coverage";
                    fail($sformatf("no %s in %s", kind_name.name(), mode_name.name()));
                end else begin
                    $display("covered: %s in %s, %0d times", kind_name.name(), mode_name.name(),
                             covered[kind][mode]);
                end
            end

        $display("%0d cases, %0d samples", cases, samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("bench done");
        $finish;
    end

endmodule
