import os
import sys

from blocks import ROOT
from compare import both_settings, corner_frequency, model_deck, model_response_deck, transistor_deck, \
    transistor_response_deck
from fits import fit_blocks, fit_lags
from simulate import MeasurementError, finish, read_response, read_waveform, simulate, start


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not environment.get(name)]
    if missing:
        print(f"model: signoff's environment lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    osdi = os.path.join(ROOT, "build", "model", "jb_biquad.osdi")
    # The same settings as signoff's own runs. Without ng_nomodcheck a BSIM parameter check of
    # the kit stops the ss_cold runs.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    try:
        if not os.path.isfile(osdi):
            raise MeasurementError(f"missing {osdi}, run make model")
        # The transistor run is the longest, so it goes alongside the block runs.
        transistors = start(folder, "transistors", transistor_deck(environment, vdd))
        try:
            parameters, figures = fit_blocks(folder, environment, vdd, temp)
            # The limiters' lags are taken at the swing and frequency of the model without them.
            simulate(folder, "model_static", model_deck(parameters, temp, vdd, osdi, "model_static.txt"))
            parameters.update(fit_lags(folder, environment, vdd, parameters,
                                       both_settings(*read_waveform(folder, "model_static.txt"))))
            simulate(folder, "model", model_deck(parameters, temp, vdd, osdi))
            model_hz, model_vppd, model2_hz, model2_vppd = both_settings(*read_waveform(folder, "model.txt"))
            simulate(folder, "model_ac", model_response_deck(parameters, temp, vdd, osdi))
            model_corner = corner_frequency(*read_response(folder, "model_ac.txt"))
            simulate(folder, "transistors_ac", transistor_response_deck(environment, vdd))
            transistor_corner = corner_frequency(*read_response(folder, "transistors_ac.txt"))
        except Exception:
            transistors[0].kill()
            raise
        finish(folder, "transistors", *transistors)
        transistor_hz, transistor_vppd, transistor2_hz, transistor2_vppd = \
            both_settings(*read_waveform(folder, "transistors.txt"))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The count ratio of the Q screen: periods of setting 2 against setting 1.
    model_ratio, transistor_ratio = model_hz / model2_hz, transistor_hz / transistor2_hz
    lines = [f"fosc_error_pct = {100 * (model_hz - transistor_hz) / transistor_hz:.3f}",
             f"fosc_model_mhz = {model_hz / 1e6:.5f}",
             f"fosc_transistor_mhz = {transistor_hz / 1e6:.5f}",
             f"vppd_model = {model_vppd:.4f}",
             f"vppd_transistor = {transistor_vppd:.4f}",
             f"fosc2_error_pct = {100 * (model2_hz - transistor2_hz) / transistor2_hz:.3f}",
             f"fosc2_model_mhz = {model2_hz / 1e6:.5f}",
             f"fosc2_transistor_mhz = {transistor2_hz / 1e6:.5f}",
             f"vppd2_model = {model2_vppd:.4f}",
             f"vppd2_transistor = {transistor2_vppd:.4f}",
             f"ratio_error_pct = {100 * (model_ratio - transistor_ratio) / transistor_ratio:.3f}",
             f"ratio_model = {model_ratio:.5f}",
             f"ratio_transistor = {transistor_ratio:.5f}",
             f"f3db_error_pct = {100 * (model_corner - transistor_corner) / transistor_corner:.3f}",
             f"f3db_model_mhz = {model_corner / 1e6:.5f}",
             f"f3db_transistor_mhz = {transistor_corner / 1e6:.5f}"]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
