import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb
import model_dnl
import model_figures as mf

EXTRA_HITS = 4


def main():
    folder, netlist, header, seed = mb.environment()
    # The offsets are fitted on the CAL pair and the TOA hits at the window's ends only, so the
    # extra hits inside the window compare the model with transistor runs it was not fitted on.
    params, runs, bounds, sigma, path = model_dnl.parameters(folder, netlist, header, seed, EXTRA_HITS)
    compared = [number for number in sorted(runs) if number >= 5]
    leads = [(runs[n]["clock_rise"] - runs[n]["pulse_rise"]) * 1e12 for n in compared]
    words = mb.run_model(folder, path, leads)
    model_codes = [word["toa"] for word in words]
    transistor_codes = [mf.TAPS - runs[n]["code"] for n in compared]
    error = mf.code_errors(model_codes, transistor_codes)
    figures = {"code_error_lsb": abs(error), "code_error_signed_lsb": error}
    for number, lead, model, transistor in zip(compared, leads, model_codes, transistor_codes):
        figures[f"hit{number - 4}_lead_ps"] = lead
        figures[f"hit{number - 4}_model_code"] = model
        figures[f"hit{number - 4}_transistor_code"] = transistor
    mf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, mf.MeasureError, OSError) as error:
        sys.exit(f"model_agreement: {error}")
