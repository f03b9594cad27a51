from pecdac import cli


def user_error(capsys, argv):
    """The one stderr line of a pecdac command that must fail with status 2."""
    status = cli.main([str(word) for word in argv])
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert status == 2, captured
    assert len(lines) == 1, captured.err
    assert "Traceback" not in captured.err
    return lines[0]
