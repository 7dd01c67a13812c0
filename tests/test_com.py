"""Channel COM tests"""

import numpy as np
import pytest
import skrf

from channel import com
from channel import make_channel as channel

FREQUENCIES = np.array([1e9, 4e9, 8e9])


def numbered_network():
    """Four-port whose entry (i, j) holds 0.01 (10 i + j), ports counted from 1."""
    s = np.zeros((len(FREQUENCIES), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = 0.01 * (10 * (row + 1) + column + 1) * (1 + 0.1j)
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="Hz"), s=s, z0=50)


def test_touchstone_port_order(tmp_path):
    original = numbered_network()
    written = com.write_com_touchstone(original, tmp_path / "numbered.s4p")
    print(f"reading back {written.name}")
    read = skrf.Network(str(written))

    # inp, inn, outp, outn become 1, 3, 2, 4
    pairs = {(1, 0): (2, 0), (3, 2): (3, 1), (2, 0): (1, 0), (0, 1): (0, 2),
             (1, 2): (2, 1), (3, 0): (3, 0), (0, 0): (0, 0), (1, 1): (2, 2)}
    for (row, column), (old_row, old_column) in pairs.items():
        print(f"checking S{row + 1}{column + 1} against the original "
              f"S{old_row + 1}{old_column + 1}")
        assert np.allclose(read.s[:, row, column], original.s[:, old_row, old_column])


def test_com_reads_the_channel_sdd21(tmp_path):
    from pychopmarg.utility import sdd_21

    written = com.write_com_touchstone(channel.channel_network(FREQUENCIES),
                                       tmp_path / "channel.s4p")
    through = sdd_21(skrf.Network(str(written))).s[:, 1, 0]
    expected = channel.sdd21(FREQUENCIES)
    print(f"checking pychopmarg's SDD21: {20 * np.log10(abs(through[-1])):.3f} dB at 8 GHz "
          f"against {20 * np.log10(abs(expected[-1])):.3f} dB")
    assert np.allclose(through, expected, rtol=1e-6)
    assert abs(20 * np.log10(abs(through[-1])) + 15.0) < 0.1


def test_two_port_is_refused(tmp_path):
    two_port = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="Hz"),
                            s=np.zeros((3, 2, 2)), z0=50)
    with pytest.raises(channel.ChannelError):
        com.write_com_touchstone(two_port, tmp_path / "two.s4p")


def test_missing_file_fails(tmp_path, capsys):
    missing = tmp_path / "absent.s4p"
    print("checking that a missing Touchstone file stops the run")
    with pytest.raises(channel.ChannelError):
        com.run_com(missing, com.cases()[0])
    assert com.main(["--touchstone", str(missing)]) == 1
    assert "COM failed" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.s4p"
    garbled.write_text("# Hz S RI R 50\n1e9 0.5 0.1 what\n")
    print("checking that a garbled Touchstone file stops the run")
    assert com.main(["--touchstone", str(garbled)]) == 1


def test_stand_ins():
    default, project = com.default_impairments(), com.project_impairments()
    print(f"checking the project's impairments: RJ {project.random_jitter_ui:.4f} UI, "
          f"eta_0 {project.noise_density:.3g} V^2/GHz")
    assert project.random_jitter_ui == pytest.approx(0.0096)
    assert project.noise_density == pytest.approx(1.25e-7)
    assert default.transmitter_snr_db == pytest.approx(27)

    print("checking the no-DFE stand-in and the late transmitter SNR")
    without = com.com_parameters(project, 0)
    assert list(without.dfe_min) == [0.0] and list(without.dfe_max) == [0.0]
    assert without.SNR_TX == pytest.approx(com.QUIET_TRANSMITTER_SNR_DB)
    assert list(without.rx_taps_min) == [1.0] and list(without.rx_taps_max) == [1.0]
    assert without.f_z == pytest.approx(4.0) and without.f_p2 == pytest.approx(16.0)
    one_tap = com.com_parameters(default, 1)
    assert list(one_tap.dfe_min) == [-1.0] and list(one_tap.dfe_max) == [1.0]
    assert one_tap.SNR_TX == pytest.approx(27)
    with pytest.raises(channel.ChannelError):
        com.com_parameters(default, 2)
