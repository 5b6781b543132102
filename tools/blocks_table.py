"""Writes doc/blocks.md from the block bench runs of `make blocks` (build/blocks/*.txt)."""

import re
import sys
from datetime import date
from pathlib import Path

# FIGURES AND DESIGN TARGETS
# Each figure with its unit and the design target of the plan or the design review, where one applies.
FIGURES = {
    "serialiser": [("phase_error_ps", "ps", "at most 3"), ("clock_edge_ps", "ps", "at most 20"),
                   ("setup_margin_ps", "ps", "at least 20"), ("hold_margin_ps", "ps", "at least 20"),
                   ("out_edge_ps", "ps", "at most 20"), ("edge_spread_ps", "ps", "at most 3"),
                   ("phase_skew_ps", "ps", "at most 3"), ("rise_fall_ps", "ps", ""), ("latency_ps", "ps", ""),
                   ("bit_errors", "", "0")],
    "driver": [("r_leg_pu_ohm", "ohm", "800 at code 64, tt"), ("r_leg_pd_ohm", "ohm", "800 at code 64, tt"),
               ("zq_code_pu", "", ""), ("zq_code_pd", "", ""), ("pupd_mismatch_cal_pct", "%", "within 2"),
               ("zout_high_ohm", "ohm", "26.67"), ("zout_mid_ohm", "ohm", "26.67"), ("zout_low_ohm", "ohm", "26.67"),
               ("gate_edge_ps", "ps", "at most 25 at ss"), ("gate_edge_worst_ps", "ps", "at most 25 at ss"),
               ("segment_skew_ps", "ps", "at most 3"), ("half_skew_up_ps", "ps", "within 3"),
               ("half_skew_down_ps", "ps", "within 3"), ("tap_skew_up_ps", "ps", "within 3"),
               ("tap_skew_down_ps", "ps", "within 3"), ("swing_ratio_t3", "", "0.571"),
               ("pad_drain_cap_ff", "fF", ""), ("pad_total_cap_ff", "fF", ""), ("zq_offset_mv", "mV", "near 0"),
               ("zq_reference_error_mv", "mV", "near 0"), ("zq_resolve_ps", "ps", "at most 900"),
               ("zq_cal_mismatch_pct", "%", "within 2")],
    "channel": [("loss_4ghz_db", "dB", "4"), ("fext_a1_pct", "%", "at most 1"), ("fext_a2_pct", "%", "at most 1"),
                ("next_a1_pct", "%", ""), ("echo_pct", "%", "at most 2.5"), ("delay_ps", "ps", ""),
                ("pulse_error_pct", "%", "")],
    "strobe": [("dcd_ps", "ps", "at most 3"), ("skew_ps", "ps", "at most 3"), ("delay_code0_ps", "ps", ""),
               ("delay_code64_ps", "ps", ""), ("delay_code127_ps", "ps", ""), ("coarse_step_ps", "ps", ""),
               ("fine_step_ps", "ps", "at most 6 at ss"), ("boundary_step_ps", "ps", "at most 8"),
               ("range_ps", "ps", "at least 250 at ff"), ("max_step_ps", "ps", "at most 8"),
               ("nonmonotonic_steps", "", "0")],
    "delay": [("range_ps", "ps", "at least 125, 250 at ff"), ("max_step_ps", "ps", "at most 8, 6 at ss"),
              ("nonmonotonic_steps", "", "0"), ("ck_fine_step_max_ps", "ps", ""),
              ("ck_boundary_step_max_ps", "ps", ""), ("ck_boundary_step_min_ps", "ps", "above 0"),
              ("ck_fine_range_min_ps", "ps", ""), ("ckb_fine_step_max_ps", "ps", ""),
              ("ckb_boundary_step_max_ps", "ps", ""), ("ckb_boundary_step_min_ps", "ps", "above 0"),
              ("ckb_fine_range_min_ps", "ps", ""), ("code0_ps", "ps", ""), ("code127_ps", "ps", ""),
              ("ckb_skew_ps", "ps", "at most 3"), ("composed_error_ps", "ps", ""), ("tree_spread_ps", "ps", ""),
              ("unsettled_reads", "", "0"), ("moves", "", ""), ("runts", "", "0"), ("lost_edges", "", "0"),
              ("added_edges", "", "0"), ("late_lead_min_ps", "ps", ""), ("late_lead_max_ps", "ps", ""),
              ("far_lead_min_ps", "ps", ""), ("far_lead_max_ps", "ps", ""), ("cpu_s", "s", "")],
    "receive": [("latch_to_demux_min_ps", "ps", "at least 50"), ("slicer_ps", "ps", ""),
                ("slicer_max_ps", "ps", "about 60 at ss"), ("latch_set_max_ps", "ps", ""),
                ("latch_reset_max_ps", "ps", ""), ("latch_edge_earliest_ps", "ps", ""),
                ("latch_edge_latest_ps", "ps", ""), ("demux_ck_to_q_max_ps", "ps", ""), ("demux_errors", "", "0"),
                ("demux_bits_checked", "", ""), ("divider_phase_ps", "ps", "125"), ("reset_ok", "", "1")],
    "slicer": [("upper_offset_mv", "mV", ""), ("lower_offset_mv", "mV", ""),
               ("upper_fine_step_max_mv", "mV", "at most 3.3"), ("lower_fine_step_max_mv", "mV", "at most 3.3"),
               ("upper_fine_cover", "", "at least 1.33"), ("lower_fine_cover", "", "at least 1.33"),
               ("upper_trim_range_pos_mv", "mV", "at least 90"), ("upper_trim_range_neg_mv", "mV", "at most -90"),
               ("lower_trim_range_pos_mv", "mV", "at least 90"), ("lower_trim_range_neg_mv", "mV", "at most -90"),
               ("upper_resolve_ps", "ps", "about 60 at ss"), ("lower_resolve_ps", "ps", "about 60 at ss"),
               ("kickback_mv", "mV", "at most 2"), ("upper_cal_ok", "", "1"), ("lower_cal_ok", "", "1")],
    "ladder": [("vrefh_min_v", "V", "0.5 VDD"), ("vrefh_max_v", "V", "0.9 VDD"), ("vrefl_min_v", "V", "0.1 VDD"),
               ("vrefl_max_v", "V", "0.5 VDD"), ("step_mv", "mV", ""), ("ladder_current_ua", "uA", ""),
               ("kickback_mv", "mV", "at most 2")],
}
CORNERS = ("tt", "ss", "ff")


# A command bench prints its figures as bench.name.
FIGURE_LINE = re.compile(r"^\s*(?:[a-z]\w*\.)?([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)


def read_runs(folder):
    """Figures of every bench and corner, from the logs of the runs (BENCH.CORNER.log)."""
    runs = {}
    for path in sorted(Path(folder).glob("*.log")):
        bench, corner = path.stem.split(".")
        figures = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1).lower()] = f"{float(match.group(2)):.4g}"
        if not figures:
            raise SystemExit(f"{path}: no figures (the run failed?)")
        runs[(bench, corner)] = figures
    return runs


def table(runs):
    lines = [
        "# Block benches",
        "",
        f"Generated by `tools/blocks_table.py` from `make blocks` on {date.today().isoformat()}: every block bench",
        "at tt, ss and ff with `signoff sim`, on the schematic. `signoff run` does not run these benches,",
        "because no row of the specification uses them, so these figures are recorded here and not held in CI.",
        "",
    ]
    for bench, figures in FIGURES.items():
        lines += [f"## {bench}", "", "| Figure | Unit | Target | tt | ss | ff |", "|---|---|---|---|---|---|"]
        for name, unit, target in figures:
            values = []
            for corner in CORNERS:
                run = runs.get((bench, corner))
                if run is None:
                    raise SystemExit(f"no run of {bench} at {corner}")
                values.append(run.get(name, "not printed"))
            lines.append(f"| {name} | {unit} | {target} | " + " | ".join(values) + " |")
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/blocks"
    Path("doc/blocks.md").write_text(table(read_runs(folder)))
