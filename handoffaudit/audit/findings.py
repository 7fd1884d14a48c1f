# =============================================================================
# findings.py   QA findings and their text and CSV forms
# =============================================================================

import csv
import io
from dataclasses import astuple, dataclass, fields

SEVERITIES = ("error", "warning", "note")


@dataclass(frozen=True)
class Finding:
    severity: str
    rule: str
    model: str
    keyword: str
    column: str
    measured: float
    reference: float
    limit: str
    action: str

    def __post_init__(self):
        if self.severity not in SEVERITIES:
            raise ValueError(f"unknown severity {self.severity!r}")

    def line(self):
        return (f"{self.severity:<8}{self.rule:<16} {self.model} {self.keyword} "
                f"{self.column}: {self.measured:.6g} against {self.reference:.6g} "
                f"({self.limit}); {self.action}")


def as_text(found):
    return "\n".join(finding.line() for finding in found)


def as_csv(found):
    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow([item.name for item in fields(Finding)])
    for finding in found:
        writer.writerow(astuple(finding))
    return buffer.getvalue()


def errors(found):
    return [finding for finding in found if finding.severity == "error"]
