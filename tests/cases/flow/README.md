Inputs for tests/test_flow.py, written by hand in the formats that flow/run.py reads: the
detailed router's log lines and DRC report, a write_sdc with derates, check_setup reports, the
flow's final metrics (6_report.json, with the repeated key that file holds), and the timing
session's figures.
