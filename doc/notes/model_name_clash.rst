Name of the model bench
=======================

The model bench is ``benches/model.py`` because the configuration names its command so, and the phase-domain model is the package ``model``. Run as a script, Python puts ``benches/`` first on the path, so ``from model import loop`` inside the bench found the bench itself, half loaded, and stopped with a circular import.

The model and loop benches now put the project's root ahead of ``benches/`` before they import the package. The tests load the bench under the name ``model_bench`` from its path, so that ``model`` always means the package.
