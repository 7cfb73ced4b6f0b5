// =============================================================================
// range_bench.svh   Range logic, monitors and checks for its testbenches
// =============================================================================
// Included inside a testbench module that declares run, auto, hold and strong
// with its own start values, and NAME_WIDTH and VALUE_WIDTH.

// -----------------------------------------------------------------------------
// Range logic and clock
// -----------------------------------------------------------------------------

localparam real PERIOD = 2.0;       // 500 MHz
localparam real AFTER  = 0.2;       // stimulus lands this long after an edge
localparam int  SYNC   = 2;         // synchroniser depth

logic clk    = 1'b0;
logic rst_n  = 1'b1;
logic range  = 1'b0;
logic freeze = 1'b0;
logic range_state, range_sel, sel_high;

range_ctrl dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .auto        (auto),
    .range       (range),
    .hold        (hold),
    .freeze      (freeze),
    .strong      (strong),
    .range_state (range_state),
    .range_sel   (range_sel),
    .sel_high    (sel_high)
);

always #(PERIOD / 2) if (run) clk = !clk;

// -----------------------------------------------------------------------------
// Monitors
// -----------------------------------------------------------------------------
// A glitch is two changes of range_sel in one time step, which is the only
// kind that zero-delay simulation shows. A runt is a level of range_sel held
// for less than one clock period.

int  edges       = 0;
int  changes     = 0;
int  change_edge = 0;
int  glitches    = 0;
int  runts       = 0;
int  mismatches  = 0;
int  leaks       = 0;
bit  known_after = 1'b0;
real last_change = -1.0e9;

always @(posedge clk) edges++;

always @(range_sel) begin
    changes++;
    change_edge = edges;
    if ($realtime == last_change)              glitches++;
    else if ($realtime - last_change < PERIOD) runts++;
    last_change = $realtime;
    if (known_after && $isunknown(range_sel)) leaks++;
end

always @(range_sel, sel_high, range_state) begin
    #0;
    if (sel_high !== range_sel || range_state !== range_sel) mismatches++;
end

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------
// The name and value columns are padded by hand, because a format cannot
// take its width from a parameter.

int    failures = 0;
string missed   = "";

function automatic string padded(input string text, input int width, input bit right);
    string spaces;
    spaces = "";
    for (int i = text.len(); i < width; i++) spaces = {spaces, " "};
    if (right) return {spaces, text};
    return {text, spaces};
endfunction

task automatic verdict(input string name, input bit passed, input string got, input string want);
    string columns;
    columns = {padded(name, NAME_WIDTH, 1'b0), " ", padded(got, VALUE_WIDTH, 1'b1)};
    if (passed) begin
        $display("ok    %s", columns);
    end else begin
        $display("MISS  %s (want %s)", columns, want);
        failures++;
        missed = {missed, " ", name};
    end
endtask

task automatic check(input string name, input int got, input int want);
    verdict(name, got == want, $sformatf("%0d", got), $sformatf("%0d", want));
endtask

task automatic check_level(input string name, input logic want);
    verdict(name, range_sel === want, $sformatf("%b", range_sel), $sformatf("%b", want));
endtask

// -----------------------------------------------------------------------------
// Stimulus helpers
// -----------------------------------------------------------------------------

function automatic int samples(input int setting);
    return 2 << (3*setting);
endfunction

task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(AFTER);
endtask

// clock edges from now until range_sel changes, 0 if not within limit
task automatic edges_to_change(input int limit, output int taken);
    int seen;
    seen  = changes;
    taken = 0;
    for (int i = 1; i <= limit && taken == 0; i++) begin
        cycles(1);
        if (changes != seen) taken = i;
    end
endtask

// clock stopped and every control input at its idle level
task automatic idle(input logic [1:0] setting);
    run    = 1'b0;
    auto   = 1'b0;
    range  = 1'b0;
    freeze = 1'b0;
    hold   = setting;
endtask

// Reset is released and the clock started, auto rises, and the pin turns
// over to show that the loop holds the range.
task automatic release_into_auto(input logic high);
    rst_n = 1'b1;
    run   = 1'b1;
    cycles(4);
    auto = 1'b1;
    cycles(8);
    range = !high;
    cycles(4);
endtask

// -----------------------------------------------------------------------------
// V2
// -----------------------------------------------------------------------------
// The clock restarts in manual use with the pin high and the register low
// from reset, and auto rises in a freeze. range_sel must not change.

task automatic v2_into_freeze(input int mark);
    run    = 1'b1;
    freeze = 1'b1;
    cycles(4);
    auto = 1'b1;
    cycles(12);
    check("v2-changes-in-freeze", changes - mark, 0);
endtask

task automatic v2_after_freeze(input int mark);
    freeze = 1'b0;
    cycles(12);
    check("v2-changes-after-freeze", changes - mark, 0);
    range = 1'b0;
    cycles(6);
    check_level("v2-loop-holds-high", 1'b1);
    check("v2-changes-pin-dropped", changes - mark, 0);
endtask
