.. ----------------------------------------------------------------------------
.. README.rst : layout images of the datasheets
.. ----------------------------------------------------------------------------

The PNG images in this folder are generated, not drawn by hand. ``make plots``
builds the SKY130 views and runs ``nonoverlap-forge plot``, which draws each
cell of the Makefile's ``PLOTS`` list from ``build/sky130/gds`` in the layer
colours of the kit's KLayout layer properties, read from ``$PDK_ROOT``. An
image is redrawn with ``make plots`` whenever its cell's layout changes, and
is committed with the change.
