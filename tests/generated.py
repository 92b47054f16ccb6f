import importlib.util
import os
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def generated_cases(folder):
    """Run tests/cases/FOLDER/make_cases.py into a fresh temporary folder and return its path."""
    path = os.path.join(ROOT, "tests", "cases", folder, "make_cases.py")
    spec = importlib.util.spec_from_file_location(f"make_cases_{folder}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    target = tempfile.mkdtemp(prefix=f"lunboost_{folder}_")
    module.main(target)
    return target
