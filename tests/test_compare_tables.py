import pytest

from compare_tables import differences, main


def write(path, text):
    path.write_text(text)
    return path


def test_equal_tables_agree(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    write(tmp_path / "a" / "t.csv", "# note\ncell,delay_ps\ninv_1,100.0\n")
    write(tmp_path / "b" / "t.csv", "# other note\ncell,delay_ps\ninv_1,100.05\n")
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0


def test_a_doubled_value_is_found_in_either_order(tmp_path):
    a = write(tmp_path / "a.csv", "cell,delay_ps\ninv_1,100\ninv_2,50\n")
    b = write(tmp_path / "b.csv", "cell,delay_ps\ninv_1,100\ninv_2,100\n")
    assert len(differences(a, b, 1e-3, 0)) == 1
    assert len(differences(b, a, 1e-3, 0)) == 1


def test_swapped_labels_are_found(tmp_path):
    a = write(tmp_path / "a.csv", "cell,edge\ninv_1,rise\n")
    b = write(tmp_path / "b.csv", "cell,edge\ninv_1,fall\n")
    assert differences(a, b, 1e-3, 0)


def test_missing_or_garbled_tables_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    write(tmp_path / "a" / "t.csv", "cell,delay_ps\ninv_1,100\n")
    assert main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    write(tmp_path / "b" / "t.csv", "cell,delay_ps\ninv_1\n")
    with pytest.raises(ValueError):
        main([str(tmp_path / "a"), str(tmp_path / "b")])
