"""Single-event upset benches: strikes on every net of an extracted cell, and the critical-charge search."""
