"""Write a report with its failed items (issue 23): every bench, corner or sample that failed,
did not oscillate or lacks a measurement, one short line each ("ldo dc ss_wcs_-40C: ...").

The items go into the report's body (`failed_items`, for a reader) and into its stamp
(report.write(failed=...): a non-empty list makes the report incomplete, so the spec judge
never counts it as a pass).
"""
from . import report


def write(path, data, failed=None, **kw):
    """report.write(path, data, failed=..., **kw); `failed` defaults to data["failed_items"]."""
    failed = list(data.get("failed_items") or []) if failed is None else list(failed)
    return report.write(path, dict(data, failed_items=failed), failed=failed, **kw)
