Records outside CI
==================

These records are too long for CI and are run by hand before the corners count as closed. Each
section is rebuilt from its own run folders, the comparator's by ``make records_doc_comparator``
and the crossings' by ``make records_doc_crossings`` (``make records_doc`` does both).

.. include:: records_comparator.rst

.. include:: records_crossings.rst
