# Helpers shared by the tests

import stat


def fake_ngspice(folder, body):
    """Write an executable stand-in for ngspice into FOLDER and return the folder."""
    return fake_program(folder, "ngspice", body)


def fake_program(folder, name, body):
    """Write an executable stand-in for program NAME into FOLDER and return the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return folder
