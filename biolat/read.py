"""Figures of the read bench: access, splits at enable, supply current, Q hold."""

from biolat import macro, measure, stimulus
from biolat.postrun import report


def figures(folder):
    record = measure.read_columns(folder / "read.txt")
    plan = stimulus.read_plan()
    vdd = macro.supply_voltage()
    reads, clock_edges = macro.judge_reads(record, plan, stimulus.read_initial(), vdd,
                                           bitlines=True, amplifier=True)
    overall = macro.summary(reads)
    drooped = [read for read in reads if plan[read.cycle].droop]
    kick_mv, kick_share_pct = macro.kickback(reads)
    slowest = max(reads, key=lambda read: max(read.access_ns, default=0.0))
    return {
        "access_ns": overall["max_access_ns"],
        "slowest_read_cycle": slowest.cycle,
        "sae_to_q_ns": max(q for read in reads for q in read.sense_to_q_ns),
        "access_droop_ns": macro.summary(drooped)["max_access_ns"],
        "split_mv": min(s for read in reads for s in read.bitline_split_mv),
        "dl_split_mv": overall["min_split_mv"],
        "kickback_mv": kick_mv,
        "kickback_share_pct": kick_share_pct,
        "dl_fall_mv": max(f for read in reads for f in read.data_line_fall_mv),
        "idd_ua": macro.quiet_supply_current_ua(record, clock_edges, stimulus.QUIET_CYCLES),
        "correct_bits": overall["correct_bits"],
        "missing_edges": overall["missing_edges"],
        "stored_both_high": macro.stored_both_high(record, vdd),
        "write_q_moves": macro.writes_moving_q(record, plan, clock_edges, vdd),
        "reread_q_moves": macro.cycles_moving_q(record, stimulus.rereads(plan), clock_edges, vdd),
        "wrong_selects": macro.wrong_selects(record, plan, clock_edges, vdd),
        "decode_margin_ns": macro.decode_margin_ns(record, plan, clock_edges, vdd),
    }


if __name__ == "__main__":
    report(figures)
