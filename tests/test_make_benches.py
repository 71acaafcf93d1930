import pytest

from tools import make_benches

EXTRACTION = """* slice, extracted by Magic
.subckt slice bl0 vcl vdda dl sae vss
X11 dlb sae cap_cmim l=2.6u w=2.6u
X37 vcl pc bl0 vss sg13_lv_nmos w=1.2u l=0.8u
X38 vcl vdda cap_cmim l=26u w=26u
.ends
"""


def test_vcl_mim_is_found_by_its_nets(tmp_path):
    extraction = tmp_path / "slice.spice"
    extraction.write_text(EXTRACTION)
    assert make_benches.vcl_mim(str(extraction)) == "x38"


def test_decks_name_the_mim_of_a_renumbered_drawing_wrong(tmp_path):
    extraction = tmp_path / "slice.spice"
    extraction.write_text(EXTRACTION.replace("X38", "X48"))
    assert make_benches.check_extraction(str(extraction)) == 1
    extraction.write_text(EXTRACTION.replace("X38", make_benches.SLICE_VCL_MIM.upper()))
    assert make_benches.check_extraction(str(extraction)) == 0


def test_slice_without_its_mim_fails(tmp_path):
    extraction = tmp_path / "slice.spice"
    extraction.write_text(EXTRACTION.replace("X38 vcl vdda", "X38 vcl vss"))
    with pytest.raises(ValueError):
        make_benches.vcl_mim(str(extraction))


def test_wake_decks_start_the_mim_by_its_extracted_name():
    lines = make_benches.wake_bench("ss")
    starts = [line for line in lines if ".%s.1)" % make_benches.SLICE_VCL_MIM in line]
    assert len(starts) == 4
