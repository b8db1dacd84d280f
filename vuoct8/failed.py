"""Write a report with its failed items (issue 23): every bench, corner or sample that failed,
did not oscillate or lacks a measurement, one short line each ("ldo dc ss_wcs_-40C: ...").

The items go into the report's body (`failed_items`, for a reader) and into its stamp: a
non-empty list makes the report incomplete, so the spec judge never counts it as a pass.
"""
import inspect

from . import report


def write(path, data, failed=None, **kw):
    """report.write(path, data, **kw) with `failed` (default: data["failed_items"])."""
    failed = list(data.get("failed_items") or []) if failed is None else list(failed)
    data = dict(data, failed_items=failed)
    if "failed" in inspect.signature(report.write).parameters:
        return report.write(path, data, failed=failed, **kw)
    # report.write without `failed=` (before the stamp carries the list): incomplete by hand
    return report.write(path, data, complete=kw.pop("complete", True) and not failed, **kw)
