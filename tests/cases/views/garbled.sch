v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {capa.sym} 300 0 0 0 {name=Cload value=1p
