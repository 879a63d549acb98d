// Delay cells of the sequencer annotated with their typical delay
initial begin
    $sdf_annotate(DELAY_FILE, dut.line_b.stage[0].sd3.delay);
    $sdf_annotate(DELAY_FILE, dut.line_c.stage[0].sd3.delay);
    $sdf_annotate(DELAY_FILE, dut.line_d.stage[0].sd3.delay);
    $sdf_annotate(DELAY_FILE, dut.line_d.stage[1].sd3.delay);
    $sdf_annotate(DELAY_FILE, dut.line_f.stage[0].sd3.delay);
    $sdf_annotate(DELAY_FILE, dut.line_f.stage[1].sd3.delay);
end
