"""Channel operating margin"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from channel.make_channel import ROOT, ChannelError, channel_network, shown

COM_FOLDER = ROOT / "build" / "channel" / "com"
BAUD_RATE_GHZ = 16.0
FREQUENCY_STEP = 10e6
TOP_FREQUENCY = 40e9

# make_channel numbers its ports inp, inn, outp, outn; COM wants 1 to 2 and 3 to 4
COM_PORT_ORDER = [0, 2, 1, 3]

# The model's figures: 1 mVrms at the pads, 0.6 ps rms random jitter
PAD_NOISE = 1e-3
RANDOM_JITTER = 0.6e-12

# The bench transmitter adds no noise of its own. pychopmarg refuses a transmitter SNR
# outside 25 to 35 dB, so this value is set after its range check.
QUIET_TRANSMITTER_SNR_DB = 200.0


@dataclass(frozen=True)
class Impairments:
    name: str
    dual_dirac: float
    transmitter_snr_db: float
    noise_density: float
    random_jitter_ui: float


@dataclass(frozen=True)
class Case:
    impairments: Impairments
    dfe_taps: int

    @property
    def figure(self):
        return f"com_{self.impairments.name}{'_dfe' if self.dfe_taps else ''}_db"


def base_parameters():
    from pychopmarg.config.ieee_8023by import IEEE_8023by
    return IEEE_8023by


def default_impairments():
    base = base_parameters()
    return Impairments("default", base.A_DD, base.SNR_TX, base.eta_0, base.sigma_Rj)


def project_impairments(baud_rate_ghz=BAUD_RATE_GHZ):
    # Spread the pads' noise power evenly from DC to Nyquist, in V^2/GHz
    density = PAD_NOISE ** 2 / (baud_rate_ghz / 2)
    return Impairments("project", 0.0, QUIET_TRANSMITTER_SNR_DB, density,
                       RANDOM_JITTER * baud_rate_ghz * 1e9)


def com_parameters(impairments, dfe_taps, baud_rate_ghz=BAUD_RATE_GHZ):
    """pychopmarg's NRZ configuration moved to the Sawrex line rate and transmitter."""
    if dfe_taps not in (0, 1):
        raise ChannelError(f"COM runs with no DFE or one tap, not {dfe_taps}")
    base = base_parameters()

    # Scale the CTLE's zero and poles to the line rate as Annex 93A gives them
    rate = baud_rate_ghz
    tx_taps = len(base.tx_taps_min)

    # The bench transmitter has no FFE, so every tap stays at 0 with a step of 0.
    # No DFE: pychopmarg's cursor search reads the first tap's limits, so one tap held
    # at 0 stands in. No receiver FFE: pychopmarg asserts on an empty one, so a fixed
    # FFE of a single cursor tap of 1 stands in.
    limit = 1.0 if dfe_taps else 0.0
    parameters = replace(
        base, fb=rate, fstep=FREQUENCY_STEP / 1e9,
        f_z=rate / 4, f_p1=rate / 4, f_p2=rate,
        tx_taps_min=[0.0] * tx_taps, tx_taps_max=[0.0] * tx_taps, tx_taps_step=[0.0] * tx_taps,
        dfe_min=np.array([-limit]), dfe_max=np.array([limit]),
        rx_taps_min=np.array([1.0]), rx_taps_max=np.array([1.0]), dw=0,
        A_DD=impairments.dual_dirac, eta_0=impairments.noise_density,
        sigma_Rj=impairments.random_jitter_ui)

    # Set the transmitter SNR last, past the range check that replace() repeats
    parameters.SNR_TX = impairments.transmitter_snr_db
    return parameters


def write_com_touchstone(network, path):
    """Write a four-port of make_channel's port order in COM's, return the file's path."""
    if network.nports != 4:
        raise ChannelError(f"the channel has {network.nports} ports, not 4")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    reordered = network.subnetwork(COM_PORT_ORDER)
    reordered.name = path.stem
    reordered.write_touchstone(str(path.with_suffix("")), skrf_comment=False)
    written = path.with_suffix(".s4p")
    if not written.is_file():
        raise ChannelError(f"scikit-rf wrote no {shown(written)}")
    return written


def com_frequencies():
    count = int(round(TOP_FREQUENCY / FREQUENCY_STEP))
    return FREQUENCY_STEP * np.arange(1, count + 1)


@dataclass
class Result:
    case: Case
    com_db: float
    eye_mv: float
    cursor_mv: float
    ctle_gain_db: float
    dfe_tap: float


def run_com(touchstone, case):
    from pychopmarg.com import COM

    touchstone = Path(touchstone)
    if not touchstone.is_file():
        raise ChannelError(f"no Touchstone file {shown(touchstone)}")
    parameters = com_parameters(case.impairments, case.dfe_taps)
    calculation = COM(parameters, {"THRU": [touchstone], "FEXT": [], "NEXT": []})
    com_db = float(calculation())
    results = calculation.com_rslts
    if not math.isfinite(com_db):
        raise ChannelError(f"{case.figure}: COM is not finite")

    # pychopmarg prints no eye height, so take it from the cursor and the noise at DER_0
    signal, noise = results["As"], results["Ani"]
    taps = np.atleast_1d(results["dfe_taps"])
    return Result(case, com_db, 2 * (signal - noise) * 1e3, signal * 1e3,
                  float(calculation.gDC), float(taps[0]) if len(taps) else 0.0)


def cases():
    return [Case(impairments, taps)
            for impairments in (default_impairments(), project_impairments())
            for taps in (0, 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="COM of the Sawrex channel from pychopmarg.")
    parser.add_argument("--touchstone", type=Path,
                        help="run on this four-port file in COM's port order instead of "
                             "writing one from the channel network")
    options = parser.parse_args(argv)
    started = time.process_time()
    try:
        # Write the channel in COM's port order
        touchstone = options.touchstone
        if touchstone is None:
            print("writing the channel network in COM's port order", flush=True)
            touchstone = write_com_touchstone(channel_network(com_frequencies()),
                                              COM_FOLDER / "channel.s4p")
            print(f"wrote {shown(touchstone)}", flush=True)

        # Run every case
        results = []
        for case in cases():
            impairments = case.impairments
            print(f"running COM, {impairments.name} impairments, {case.dfe_taps} DFE taps "
                  f"(A_DD {impairments.dual_dirac:g} UI, SNR_TX {impairments.transmitter_snr_db:g} dB, "
                  f"eta_0 {impairments.noise_density:.3g} V^2/GHz, "
                  f"sigma_Rj {impairments.random_jitter_ui:.4g} UI)", flush=True)
            result = run_com(touchstone, case)
            print(f"  cursor {result.cursor_mv:.2f} mV, CTLE g_DC {result.ctle_gain_db:g} dB, "
                  f"DFE tap {result.dfe_tap:.3f}", flush=True)
            results.append(result)
    except (ChannelError, OSError, ValueError, AssertionError) as error:
        print(f"COM failed: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for result in results:
        print(f"{result.case.figure} = {result.com_db:.2f}")
    for result in results:
        print(f"{result.case.figure.removesuffix('_db')}_eye_mv = {result.eye_mv:.1f}")
    print(f"com_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
