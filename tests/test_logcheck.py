from notis import logcheck

CLEAN = [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Warning: Dynamic gmin stepping failed",
    "phase_margin_deg = 71.2",
]


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(CLEAN) + "\n")
    assert logcheck.main([str(log)]) == 0


def test_missing_nodeset_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(CLEAN + ["Warning : Nodeset on non-existent node - xdut.xbgr.e2, ignored"]) + "\n")
    assert logcheck.main([str(log)]) == 1
    assert "xdut.xbgr.e2" in capsys.readouterr().err


def test_missing_probe_and_ic_are_found():
    lines = [
        "Warning : IC on non-existent node - xdut.xshdn.outb, ignored",
        "Warning from checkvalid: vector @m.xdut.xm1[id] is not available or has zero length.",
    ]
    assert len(logcheck.missing_nodes(lines + CLEAN)) == 2


def test_absent_log_fails(tmp_path):
    assert logcheck.main([str(tmp_path / "absent.log")]) == 1
