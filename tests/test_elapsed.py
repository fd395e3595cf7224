import pytest

from hopvine import elapsed

RUN = """No. of Data Rows : 30143
Total analysis time (seconds) = 56.2
early_lead = 1.0000000000e+00
sampler_offset_ps = -6.7e-02
Total elapsed time (seconds) = 187.350 
"""


def test_reads_the_elapsed_line():
    assert elapsed.elapsed_seconds(RUN) == pytest.approx(187.35, rel=1e-9)


def test_analysis_time_is_not_taken():
    text = RUN.replace("187.350", "12.5")
    assert elapsed.elapsed_seconds(text) == pytest.approx(12.5, rel=1e-9)


@pytest.mark.parametrize("text", [None, "", "Total analysis time (seconds) = 56.2\n",
                                  "Total elapsed time (seconds) = slow\n",
                                  "Total elapsed time (seconds) = nan\n",
                                  "Total elapsed time (seconds) = 0\n",
                                  "Total elapsed time (seconds) = 1.0\nTotal elapsed time (seconds) = 2.0\n"])
def test_missing_garbled_or_repeated_fails(text):
    with pytest.raises(ValueError):
        elapsed.elapsed_seconds(text)


# FAILED MEASURES

FAILED_LOG = """Error: measure  bad  when(WHEN) : out of interval
 .meas tran bad when v(b)=0.5 rise=9 failed!
good                =   2.23448e-09
uses                =   failed
"""


def test_failed_measures_are_named_once_each():
    assert elapsed.failed_measures(FAILED_LOG) == ["bad", "uses"]


def test_good_measures_give_no_failure():
    assert elapsed.failed_measures("good                =   2.23448e-09\ncount_error = 0\n") == []


def test_control_section_failure_is_caught():
    assert elapsed.failed_measures(" meas tran startup_delay trig v(en) val=0.35 rise=1 failed!\n") == ["startup_delay"]


def test_missing_output_fails():
    with pytest.raises(ValueError):
        elapsed.failed_measures(None)
