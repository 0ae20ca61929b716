#!/usr/bin/env python3
"""The tester's trim procedure on the model of one sample, then its code on the sample's macro."""

import os
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from vref import blocks, macro, model_fit, spice, tester  # noqa: E402

DEFAULT_CODE = 16
SELECTS = {"vbe1": "sel_vbe1", "vref": "sel_vref"}
MODEL_LEVEL_MV = 0.3
SAME_DRAW_MV = 1e-3


def note(text):
    print(f"tester: {text}", file=sys.stderr)


def main():
    started = time.monotonic()
    header, cells, folder, top, schematic, vdd = blocks.bench_setup(ROOT)
    note(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, "
         f"work folder {folder}")

    # block run of this sample: the core at 27 C, then the buffer at vbe1 and vref
    # The buffer is measured in place in the macro, so that it keeps the
    # mismatch that this sample draws for it; a deck of vref_buffer alone would
    # draw other values.
    probes = " ".join(blocks.CORE_PROBES)
    control = [*macro.set_code(DEFAULT_CODE), "dc temp 27 27 1", f"wrdata core_room.txt {probes}",
               *blocks.buffer_control("buffer")]
    body = macro.netlist(header, cells, [], top)
    path = spice.write_deck(folder / "core_room.sp",
                            macro.deck(f"tester bench, core at code {DEFAULT_CODE}, 27 C", body, control))
    spice.run(path, ["core_room.txt", "buffer_vbe1.txt", "buffer_vref.txt"])
    core = spice.read_wrdata(folder / "core_room.txt", blocks.CORE_PROBES, rows=1)
    if core["scale"][0] != 27:
        raise RuntimeError(f"the core was simulated at {core['scale'][0]} C, not 27 C")
    macro.check_core("the core at 27 C", core)
    parameters = {"tnom": model_fit.TNOM_C, "vdd_nom": vdd}
    parameters |= model_fit.core_at_tnom(core["v(xtop.vbe1)"][0], core["v(xtop.vb)"][0], core["v(xtop.ptat)"][0])
    buffer, levels, offsets = blocks.read_buffer(folder, "buffer")
    parameters |= buffer
    parameters |= blocks.run_devices(folder, header, schematic, [model_fit.TNOM_C], [vdd], vdd)
    card = model_fit.model_card("vref_fit", parameters)
    note(f"buffer offset {1e3 * offsets[0]:.3f} mV at {1e3 * levels[0]:.1f} mV, "
         f"{1e3 * offsets[1]:.3f} mV at {1e3 * levels[1]:.1f} mV")

    # the model as the tester sees it
    # The model's level is set to this sample's own: its output mirror and
    # R4's ratio error are not in the fitted terms, so the ratio of the
    # circuit's Vref to the model's at code 16 goes into out_ratio.
    outputs = " ".join(blocks.MODEL_PROBES)

    def simulate(channel, code, model_body):
        name = f"model_{channel or 'off'}_{code:02d}"
        selects = {select: select == SELECTS.get(channel) for select in SELECTS.values()}
        control = [*macro.set_code(code), *macro.set_inputs(buf_en=channel is not None, **selects),
                   "dc temp 27 27 1", f"wrdata {name}.txt {outputs}"]
        path = spice.write_deck(folder / f"{name}.sp",
                                macro.deck(f"tester bench, model, {channel or 'test path off'}, code {code}",
                                           model_body, control))
        spice.run(path, [f"{name}.txt"])
        return spice.read_wrdata(folder / f"{name}.txt", blocks.MODEL_PROBES, rows=1)

    circuit_untrimmed = 1e3 * core["v(vref)"][0]
    fitted = 1e3 * simulate(None, DEFAULT_CODE, blocks.model_netlist(header, card))["v(vref)"][0]
    parameters["out_ratio"] = circuit_untrimmed / fitted
    card = model_fit.model_card("vref_fit", parameters)
    model_body = blocks.model_netlist(header, card)
    untrimmed = 1e3 * simulate(None, DEFAULT_CODE, model_body)["v(vref)"][0]
    if abs(untrimmed - circuit_untrimmed) > MODEL_LEVEL_MV:
        raise RuntimeError(f"the model's untrimmed Vref {untrimmed:.4f} mV is not within {MODEL_LEVEL_MV} mV "
                           f"of the circuit's {circuit_untrimmed:.4f} mV")

    readings = []

    def read(channel, code):
        if channel not in SELECTS:
            raise ValueError(f"the tester has no channel {channel!r}")
        value = 1e3 * simulate(channel, code, model_body)["v(atest)"][0]
        readings.append((channel, code, value))
        return value

    result = tester.run(read)
    for channel, code, value in readings:
        note(f"read {channel} at code {code}: {value:.3f} mV")

    # Vref of the model and of this sample's macro at the chosen code, test path off
    # The second circuit deck holds the same netlist, so it draws the same
    # mismatch; its code-16 point is checked against the block run's.
    vref = 1e3 * simulate(None, result.code, model_body)["v(vref)"][0]
    error = abs(vref - tester.TARGET_MV)
    control = [*macro.set_code(DEFAULT_CODE), "dc temp 27 27 1", "wrdata circuit_16.txt v(vref)",
               *macro.set_code(result.code), "dc temp 27 27 1", "wrdata circuit_code.txt v(vref)"]
    path = spice.write_deck(folder / "circuit_code.sp",
                            macro.deck(f"tester bench, circuit at code {result.code}, 27 C", body, control))
    spice.run(path, ["circuit_16.txt", "circuit_code.txt"])
    again = 1e3 * spice.read_wrdata(folder / "circuit_16.txt", ["v(vref)"], rows=1)["v(vref)"][0]
    if abs(again - circuit_untrimmed) > SAME_DRAW_MV:
        raise RuntimeError(f"the circuit deck drew other mismatch: Vref at code {DEFAULT_CODE} {again:.4f} mV "
                           f"against {circuit_untrimmed:.4f} mV in the block run")
    circuit = 1e3 * spice.read_wrdata(folder / "circuit_code.txt", ["v(vref)"], rows=1)["v(vref)"][0]

    print(f"final_error_mv = {error:.4f}")
    print(f"circuit_final_error_mv = {abs(circuit - tester.TARGET_MV):.4f}")
    print(f"code = {result.code}")
    print(f"vref_mv = {vref:.4f}")
    print(f"circuit_vref_mv = {circuit:.4f}")
    print(f"atest_vref_mv = {result.vref_mv:.4f}")
    print(f"atest_vbe1_mv = {result.vbe1_mv:.4f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"core_untrimmed_mv = {circuit_untrimmed:.4f}")
    print(f"model_level_error_mv = {untrimmed - circuit_untrimmed:.4f}")
    print(f"out_ratio = {parameters['out_ratio']:.6f}")
    print(f"buf_offset_vref_mv = {1e3 * offsets[1]:.4f}")
    print(f"buf_offset_vbe1_mv = {1e3 * offsets[0]:.4f}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, tester.Rejected) as error:
        note(f"failed: {error}")
        sys.exit(1)
