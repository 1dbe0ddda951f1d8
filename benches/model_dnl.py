import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb
import model_figures as mf

HITS = 20000
HIT_SEED = 1401


def parameters(folder, netlist, header, seed, extra=0, fit_runs=(1, 2, 3, 4)):
    """The model's parameters from this run's own simulations: the line deck, then the samplers'
    spread where the run draws mismatch."""
    vdd, runs, crossings = mb.line_runs(folder, netlist, header, extra)
    params = mb.latencies(runs, crossings)
    bounds = mb.margins(runs, params["threshold_ps"], fit_runs)
    middle = sum(bounds) / 2
    means = {0: middle, 1: middle}
    sigma = 0.0
    if seed:
        _, sigma = mb.sampler_spread(folder, netlist, header, seed)
    params["offset_ps"] = mf.draw_offsets(means, sigma, 100 + int(seed or 0))
    path = os.path.join(folder, "model.params")
    mf.write_params(path, params)
    return params, runs, bounds, sigma, path


def main():
    folder, netlist, header, seed = mb.environment()
    params, runs, bounds, sigma, path = parameters(folder, netlist, header, seed)
    leads = mf.hit_leads(HITS, HIT_SEED)
    words = mb.run_model(folder, path, leads)
    bins, mean = mf.density(words)
    figures = {
        "dnl_lsb": abs(mf.dnl_lsb(bins, mean)),
        "dnl_signed_lsb": mf.dnl_lsb(bins, mean),
        "inl_lsb": abs(mf.inl_lsb(words, bins, mean)),
        "mean_bin_ps": mean,
        "codes": len(bins),
        "valid_words": sum(word["valid"] for word in words),
        "offset_ps": sum(bounds) / 2,
        "offset_bound_ps": bounds[1] - bounds[0],
        "offset_sigma_ps": sigma,
        "cal1_taps": runs[1]["code"],
        "cal2_taps": runs[2]["code"],
    }
    mf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, mf.MeasureError, OSError) as error:
        sys.exit(f"model_dnl: {error}")
