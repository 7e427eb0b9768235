/*
 * fpetrap: find the device whose model first computes NaN in an ngspice run.
 *
 * Preload into ngspice. After FPE_ARM seconds of CPU time (default 200) it
 * unmasks the invalid-operation exception every 2 ms of CPU time. Each trapped
 * operation is written to fpe.log in the working folder with the CPU time, the
 * OSDI instance being evaluated and the offset in its library; the first one
 * also gets the instance's node voltages from the solution being evaluated.
 * It wraps the eval function of each .osdi library as ngspice loads it, and
 * reads the OSDI 0.3 descriptor (node list at offset 16, node mapping offset
 * at 96) and simulation info (abstime at 32, solution at 40).
 *
 *   gcc -O1 -shared -fPIC -o libfpetrap.so tools/fpetrap.c -ldl -lm
 *   FPE_ARM=30 LD_PRELOAD=$PWD/libfpetrap.so ngspice -b run.sp
 *
 * A diagnostic aid for the bench stops in doc/failures.rst; nothing in CI uses it.
 */
#define _GNU_SOURCE
#include <fenv.h>
#include <signal.h>
#include <ucontext.h>
#include <dlfcn.h>
#include <stdio.h>
#include <stdlib.h>
#include <stdint.h>
#include <sys/time.h>
#include <sys/mman.h>
#include <string.h>
#include <time.h>
typedef uint32_t (*evalf)(void*,void*,void*,void*);
typedef struct { uint32_t kind; char *name; } H;
static FILE *lg; static long nlog=0;
static volatile const char *cur; static volatile int curlib=-1;
static evalf real[8];            /* each library's own eval */
static char *desc[8];            /* each library's descriptor */
static void *curinst, *curinfo;  /* arguments of the eval in progress */
static int dumped=0, nlib=0;
/* one wrapper a library: note the instance, then call the library's eval */
#define W(i) static uint32_t w##i(void*h,void*a,void*b,void*c){cur=((H*)h)->name;curlib=i;curinst=a;curinfo=c;return real[i](h,a,b,c);}
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7)
static evalf wr[8]={w0,w1,w2,w3,w4,w5,w6,w7};
void *dlopen(const char *f,int fl){
  static void*(*rd)(const char*,int)=0; if(!rd) rd=dlsym(RTLD_NEXT,"dlopen");
  void *h=rd(f,fl);
  if(h&&f&&strstr(f,".osdi")&&nlib<8){
    void *ev=dlsym(h,"eval_0"); char *d=dlsym(h,"OSDI_DESCRIPTORS");
    int found=0;
    if(ev&&d){ for(int k=0;k<8192;k+=8){ void **p=(void**)(d+k); if(*p==ev){
      uintptr_t pg=(uintptr_t)p & ~4095UL; mprotect((void*)pg,8192,PROT_READ|PROT_WRITE);
      real[nlib]=(evalf)ev; desc[nlib]=d; *p=(void*)wr[nlib]; found=1; break; } } }
    fprintf(stderr,"fpetrap: %s eval=%p patched=%d name=%s nodes=%u terms=%u nmo=%u\n",f,ev,found,d?*(char**)d:"-",d?*(uint32_t*)(d+8):0,d?*(uint32_t*)(d+12):0,d?*(uint32_t*)(d+96):0);
    nlib++;
  }
  return h;
}
/* log the trapped operation, dump the first instance, mask again and go on */
static void on_fpe(int s, siginfo_t *si, void *uc_){
  ucontext_t *uc=uc_; void *rip=(void*)uc->uc_mcontext.gregs[REG_RIP];
  Dl_info di; memset(&di,0,sizeof di); dladdr(rip,&di);
  if(nlog<200000){ fprintf(lg,"%.3f %s %s off=%lx\n",(double)clock()/CLOCKS_PER_SEC, cur?cur:"?", di.dli_fname?strrchr(di.dli_fname,'/'):"?", (unsigned long)((char*)rip-(char*)di.dli_fbase)); fflush(lg); nlog++;}

  if(!dumped && curlib>=0 && desc[curlib]){ dumped=1; char *d=desc[curlib];
    uint32_t nn=*(uint32_t*)(d+8); char *nodes=*(char**)(d+16); uint32_t nmo=*(uint32_t*)(d+96);
    uint32_t *map=(uint32_t*)((char*)curinst+nmo); double *ps=*(double**)((char*)curinfo+40); double at=*(double*)((char*)curinfo+32);
    fprintf(lg,"DUMP inst=%s abstime=%.12g\n",cur,at);
    for(uint32_t k=0;k<nn;k++){ char *nm=*(char**)(nodes+48*k); fprintf(lg,"  node %u %s map=%u v=%.17g\n",k,nm,map[k],ps[map[k]]); }
    fflush(lg);}
  uc->uc_mcontext.fpregs->mxcsr |= 0x1f80;
  uc->uc_mcontext.fpregs->mxcsr &= ~0x3f;
}
/* re-arm: unmask invalid operation in the interrupted thread */
static void on_alrm(int s, siginfo_t *si, void *uc_){
  ucontext_t *uc=uc_;
  uc->uc_mcontext.fpregs->mxcsr &= ~0x3f;
  uc->uc_mcontext.fpregs->mxcsr &= ~0x80;
}
__attribute__((constructor)) static void on(void){
  char *a=getenv("FPE_ARM"); double arm=a?atof(a):200;
  lg=fopen("fpe.log","w");
  struct sigaction sa; memset(&sa,0,sizeof sa); sa.sa_flags=SA_SIGINFO|SA_RESTART;
  sa.sa_sigaction=on_fpe; sigaction(SIGFPE,&sa,0);
  sa.sa_sigaction=on_alrm; sigaction(SIGPROF,&sa,0);
  struct itimerval it; it.it_value.tv_sec=(long)arm; it.it_value.tv_usec=(long)((arm-(long)arm)*1e6)+1;
  it.it_interval.tv_sec=0; it.it_interval.tv_usec=2000;
  setitimer(ITIMER_PROF,&it,0);
}
